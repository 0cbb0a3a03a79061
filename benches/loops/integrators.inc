* Integrator loop gains

* Set supplies and bias
vli_vdd li_vdd 0 {vdd}
vli_vcmq li_vcmq 0 {vdd/2}
vli_rst li_rst 0 0
vli_rstb li_rstb 0 {vdd}
vli_clk li_clk 0 0
ili_bias1 li_vdd li_ibias1 0.5u
ili_bias2 li_vdd li_ibias2 0.5u

* Inject at the vcm input of integrator 1
* The + input is in series with the error voltage, so v(sum) / (v(vcm) - v(sum)) is the
* loop gain. A break cut inside the cell gave the same margin within 1 degree.
vli_vcm1 li_vcm1 0 dc {vdd/2} ac 1
xli_int1 li_vdd 0 li_ibias1 li_vcm1 li_sum li_out1 li_rst li_rstb integrator1

* Hold the operating point through an inductor from out to sum, open in the band measured
vli_shift1 li_out1 li_hold1 0
lli_hold1 li_hold1 li_sum 1e9

* Load sum with cascoded sources, 2 uA each way, and 1 pF of switch and wire capacitance
ili_src li_psrcb 0 2u
xli_mp1 li_psrcb li_psrcb li_vdd li_vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xli_mp2 li_pcas li_psrcb li_vdd li_vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xli_mp3 li_sum li_pcasg li_pcas li_vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vli_pcasg li_pcasg li_psrcb -0.35
ili_snk li_vdd li_nsnkb 2u
xli_mn1 li_nsnkb li_nsnkb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xli_mn2 li_ncas li_nsnkb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xli_mn3 li_sum li_ncasg li_ncas 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vli_ncasg li_ncasg li_nsnkb 0.3
xli_csum li_sum 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* Load out with the input resistor of integrator 2
xli_rl1 li_out1 li_rl1 0 sky130_fd_pr__res_high_po_0p35 l=155
xli_rl2 li_rl1 li_rl2 0 sky130_fd_pr__res_high_po_0p35 l=155
xli_rl3 li_rl2 li_rl3 0 sky130_fd_pr__res_high_po_0p35 l=155
xli_rl4 li_rl3 li_rl4 0 sky130_fd_pr__res_high_po_0p35 l=155
xli_rl5 li_rl4 li_rl5 0 sky130_fd_pr__res_high_po_0p35 l=155
xli_rl6 li_rl5 li_rl6 0 sky130_fd_pr__res_high_po_0p35 l=155
xli_rl7 li_rl6 li_rl7 0 sky130_fd_pr__res_high_po_0p35 l=155
xli_rl8 li_rl7 li_vcmq 0 sky130_fd_pr__res_high_po_0p35 l=155

* Inject at the vcm input of integrator 2
* The input is held at AC ground, as the low output impedance of integrator 1 holds it.
vli_vcm2 li_vcm2 0 dc {vdd/2} ac 1
xli_int2 li_vdd 0 li_ibias2 li_vcm2 li_in2 li_out2 li_rst li_rstb integrator2
cli_in2 li_in2 0 1u
vli_shift2 li_out2 li_hold2 0
lli_hold2 li_hold2 li_in2 1e9
xli_cmp li_vdd 0 li_clk li_out2 li_vcmq li_rst li_d li_db comparator

.control
set num_threads=1
save li_sum li_vcm1 li_vcm2 xli_int2.virtual
* Keep the worst margins in shell variables, which outlive each analysis's plot
set li_pm1 = 180
set li_pm2 = 180
set li_fails = 0

* Sweep the state over vcm and both ends of its range
foreach li_shift 0 -0.4 0.4
  alter vli_shift1 dc = $li_shift
  alter vli_shift2 dc = $li_shift
  ac dec 40 1k 1g

  * Loop gain seen from the inverting inputs
  let li_t1 = v(li_sum) / (v(li_vcm1) - v(li_sum))
  let li_t2 = v(xli_int2.virtual) / (v(li_vcm2) - v(xli_int2.virtual))
  let li_g1 = db(li_t1)
  let li_g2 = db(li_t2)
  let li_p1 = 180 / pi * cph(li_t1)
  let li_p2 = 180 / pi * cph(li_t2)
  let li_low1 = li_g1[0]
  let li_low2 = li_g2[0]

  * Require gain at 1 kHz and a falling crossover
  let li_fc1 = -1
  let li_fc2 = -1
  meas ac li_fc1 when li_g1=0 fall=last
  meas ac li_fc2 when li_g2=0 fall=last
  if li_fc1 < 0 | li_low1 < 10
    echo "integrator 1 at shift $li_shift V: no crossover"
    set li_fails = 1
  else
    meas ac li_ph1 find li_p1 at=li_fc1
    let li_m1 = 180 + li_ph1
    echo "integrator 1 at shift $li_shift V: crossover $&li_fc1 Hz, margin $&li_m1 deg, $&li_low1 dB at 1 kHz"
    if li_m1 < $li_pm1
      set li_pm1 = "$&li_m1"
    end
  end
  if li_fc2 < 0 | li_low2 < 10
    echo "integrator 2 at shift $li_shift V: no crossover"
    set li_fails = 1
  else
    meas ac li_ph2 find li_p2 at=li_fc2
    let li_m2 = 180 + li_ph2
    echo "integrator 2 at shift $li_shift V: crossover $&li_fc2 Hz, margin $&li_m2 deg, $&li_low2 dB at 1 kHz"
    if li_m2 < $li_pm2
      set li_pm2 = "$&li_m2"
    end
  end
end

* A missing crossover fails both rows
if $li_fails > 0
  set li_pm1 = 0
  set li_pm2 = 0
end
echo "pm_integrator1_deg = $li_pm1"
echo "pm_integrator2_deg = $li_pm2"
.endc
