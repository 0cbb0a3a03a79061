* Loop gain of a follower driven at its non-inverting input

.control

* Form the loop gain from the drive at the non-inverting input and the inverting input's return
* For a loop whose amplifier sees drive minus return, the return over that difference is the loop
* gain, whatever feeds back between them.
foreach follower_run $follower_runs
  setplot $follower_run
  foreach follower_name $follower_names
    let loop_{$follower_name} = 0
    let loop_{$follower_name} = follower_return_{$follower_name}/(follower_drive_{$follower_name} - follower_return_{$follower_name})
  end
end
set margin_runs = ( $follower_runs )
set margin_names = ( $follower_names )
.endc
