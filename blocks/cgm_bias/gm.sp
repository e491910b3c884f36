cgm_bias stage gm at 100 kHz over temperature

VDD vdd 0 dc {vdd}
VOUT out 0 dc {vdd}
VSIG sig 0 dc 0 ac 1
CIN sig in 100p
XDUT vdd 0 in out cgm_bias

.control
set num_threads=1
foreach temperature -40 -20 0 27 50 75 100 125
  option temp=$temperature
  ac lin 1 100k 100k
  let gm_s = abs(i(VOUT)) / abs(v(in))
  echo "$temperature $&gm_s" >> gm.dat
end
.endc
.end
