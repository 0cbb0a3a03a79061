ph_adc loop gains of every feedback amplifier
.include tap_decode.inc
.include loops/modulator.inc
.include loops/v2i.inc
.include loops/integrators.inc
.include loops/dump.inc
.end
