cgm_bias_trim mismatch sample trimmed at 27 C by successive approximation, then gm over temperature and start-up

VDD vdd 0 dc {vdd} pwl(0 0 1u {vdd})
VOUT out 0 dc {vdd} pwl(0 0 1u {vdd})
* IN takes its AC signal from a current source and not through a coupling capacitor, which would charge through
* the base feed during the start-up transient at the end. The startup_trim bench times the start-up with the
* coupling that the datasheet allows.
ISIG 0 in dc 0 ac 1u
ET0 t0 0 vdd 0 0
ET1 t1 0 vdd 0 0
ET2 t2 0 vdd 0 0
ET3 t3 0 vdd 0 0
ET4 t4 0 vdd 0 0
ET5 t5 0 vdd 0 0
XDUT vdd 0 in out t0 t1 t2 t3 t4 t5 cgm_bias_trim

.control
set num_threads=1

* The bits follow the supply, so that the same sources serve the AC runs and the start-up ramp. The search writes
* gm - 200 uS beside gm, because echo gives six digits and the difference keeps its sign where gm alone may not.

* successive approximation from the top bit
option temp=27
set code = 0
foreach weight 32 16 8 4 2 1
  let trial = $code + $weight
  set trial = "$&trial"
  let rest = $trial
  foreach bit 0 1 2 3 4 5
    alter et$bit gain = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
  end
  ac lin 1 100k 100k
  let gm_s = abs(i(VOUT)) / abs(v(in))
  let miss = gm_s - 200e-6
  set kept = 0
  if miss <= 0
    set code = $trial
    set kept = 1
  end
  echo "$trial $&gm_s $&miss $kept" >> mc_trim_search.dat
end

* code found and the next code up
set chosen = $code
foreach step 0 1
  let candidate = $code + $step
  set candidate = "$&candidate"
  if $candidate <= 63
    let rest = $candidate
    foreach bit 0 1 2 3 4 5
      alter et$bit gain = rest - 2 * floor(rest / 2)
      let rest = floor(rest / 2)
    end
    ac lin 1 100k 100k
    let gm_s = abs(i(VOUT)) / abs(v(in))
    let miss = gm_s - 200e-6
    let distance = abs(miss)
    echo "$candidate $&gm_s $&miss" >> mc_trim_near.dat
    if $step = 0
      set nearest = "$&distance"
    else
      if distance < $nearest
        set chosen = $candidate
      end
    end
  end
end
echo "$chosen" > mc_trim_code.dat

* gm over temperature with the chosen code
let rest = $chosen
foreach bit 0 1 2 3 4 5
  alter et$bit gain = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
end
foreach temperature -40 125
  option temp=$temperature
  ac lin 1 100k 100k
  let gm_s = abs(i(VOUT)) / abs(v(in))
  echo "$temperature $&gm_s" >> mc_trim_temp.dat
end

* start-up at -40 C with the chosen code
option temp=-40
op
let ibias = -i(VOUT)
echo "-40 $&ibias" > mc_trim_op.dat
tran 10n 20u 0 20n
let ibias = -i(VOUT)
wrdata mc_trim_startup.dat ibias
.endc
.end
