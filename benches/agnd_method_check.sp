* two-pole follower loop with a known phase margin

.param gain=1000 pole1=1k pole2=1meg

rtap tap 0 66k
iprobe 0 tap dc 0 ac 1
eerror error 0 tap out {gain}
rpole1 error first 1k
cpole1 first 0 {1/(2*3.14159265358979*1k*pole1)}
efirst buffered 0 first 0 1
rpole2 buffered out 1k
cpole2 out 0 {1/(2*3.14159265358979*1k*pole2)}

.control
foreach second 1e6 3e5
  let cvalue = 1 / (2 * pi * 1e3 * $second)
  alter cpole2 = $&cvalue
  let a = 1 / (1e3 * 1e3 * $second * $second)
  let b = 1 / 1e6 + 1 / ($second * $second)
  let u = (-b + sqrt(b * b - 4 * a * (1 - 1e6))) / (2 * a)
  let known_crossover = sqrt(u)
  let known_pm_deg = 180 - (atan(known_crossover / 1e3) + atan(known_crossover / $second)) * 180 / pi
  ac dec 200 10 100meg
  let loop = (v(out) / v(tap)) / (1 - v(out) / v(tap))
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi
  let crossover = -1
  meas ac crossover when loop_db=0 fall=1
  if crossover lt 0
    echo "error: loop gain never falls through 0 dB"
    quit 1
  end
  meas ac crossover_deg find loop_deg at=crossover
  let measured_pm_deg = 180 + crossover_deg
  echo "known_pm_deg = $&known_pm_deg"
  echo "measured_pm_deg = $&measured_pm_deg"
  echo "known_crossover_hz = $&known_crossover"
  echo "measured_crossover_hz = $&crossover"
end
.endc
.end
