cgm_bias_trim stage gm at 27 C over the 64 codes, then over temperature with the code nearest 200 uS

VDD vdd 0 dc {vdd}
VOUT out 0 dc {vdd}
VSIG sig 0 dc 0 ac 1
CIN sig in 100p
VT0 t0 0 dc 0
VT1 t1 0 dc 0
VT2 t2 0 dc 0
VT3 t3 0 dc 0
VT4 t4 0 dc 0
VT5 t5 0 dc 0
XDUT vdd 0 in out t0 t1 t2 t3 t4 t5 cgm_bias_trim

.control
set num_threads=1

* Shell variables carry the search across plots, because each analysis makes a plot of its own and a vector
* made with let lives only in the plot where it was made.
option temp=27
op
set supply = "$&v(vdd)"
set best = 1
set chosen = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let rest = $code
  foreach bit 0 1 2 3 4 5
    alter vt$bit dc = ( rest - 2 * floor(rest / 2) ) * $supply
    let rest = floor(rest / 2)
  end
  ac lin 1 100k 100k
  let gm_s = abs(i(vout)) / abs(v(in))
  echo "$code $&gm_s" >> trim_codes.dat
  let miss = abs(gm_s - 200e-6)
  if miss < $best
    set best = "$&miss"
    set chosen = $code
  end
end
echo "$chosen" > trim_choice.dat

* nearest code over temperature
let rest = $chosen
foreach bit 0 1 2 3 4 5
  alter vt$bit dc = ( rest - 2 * floor(rest / 2) ) * $supply
  let rest = floor(rest / 2)
end
foreach temperature -40 -20 0 27 50 75 100 125
  option temp=$temperature
  op
  let idd_a = -(i(vdd) + i(vout))
  set idd = "$&idd_a"
  ac lin 1 100k 100k
  let gm_s = abs(i(vout)) / abs(v(in))
  echo "$temperature $&gm_s $idd" >> trim_temp.dat
end
.endc
.end
