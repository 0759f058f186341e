Power-supply rejection of opamp as a unity-gain follower at 200 kHz

* SUPPLY
Vdd vdd 0 dc {vdd} ac 1

* CONTROLS
Ven en 0 {vdd}
Vclamp clamp 0 0

* FOLLOWER
* cload is set in benches/conditions.sp, which signoff includes in every run.
Xdut vdd 0 inp out out en clamp bias_ok opamp
Cload out 0 {cload}

* INPUT
Vin inp 0 dc {vdd/2}

.control
set num_threads=1

* MEASURE
ac lin 1 200k 200k

let ripple = mag(v(vdd))
let response = mag(v(out))
let psrr_db = 0

* A flat supply or a silent output would make db() fail, so both are checked first.
if ripple > 0 & response > 0
  let rejection = db(ripple) - db(response)
  if rejection > 0 & rejection < 1e30
    let psrr_db = rejection
  else
    echo "psrr: supply to output is $&rejection dB of rejection at 200 kHz, not a finite positive number, so psrr_db is set to 0"
  end
else
  echo "psrr: ripple at 200 kHz is $&ripple V on vdd and $&response V on out, so psrr_db is set to 0"
end

print psrr_db
* END MEASURE
.endc

.end
