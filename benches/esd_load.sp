rf_esd load on an rf pin: the pair's capacitance at 10 GHz and the pin's leakage at 0 V

* the pin held at 0 V dc through 50 ohm, as the source or load holds rf_in or rf_out, vcc at the
* corner's collector rail
vcc vcc 0 {vdd}
vin emf 0 dc 0 ac 1
rsource emf pin 50
xesd pin vcc 0 rf_esd

.control
* the transient fallback is off (optran step 0), because a failed operating point would otherwise
* become a transient state
optran 0 1 1 0 1u 0

destroy all
op
let done = 0
let done = length(v(pin))

* gmin and source stepping failed, so newton's step goes first
if done eq 0
  echo "esd_load, pin leakage at 0 V, no select pins: operating point failed, retried from newton's step"
  optran 1 1 1 0 1u 0
  destroy all
  op
  let done = 0
  let done = length(v(pin))
  optran 0 1 1 0 1u 0
end
if done eq 0
  echo "Error: esd_load, pin leakage at 0 V, no select pins: no operating point from gmin stepping or newton's step"
  quit 1
end

* the current that the pin draws from the 50 ohm termination, whichever way it flows
let leak_na = 1e9 * abs(i(vin))
print leak_na
ac lin 21 9.5e9 10.5e9
* the pair's admittance at the pin, its imaginary part as a capacitance
let ypin = (v(emf) - v(pin)) / (50 * v(pin))
let cpin = 1e15 * imag(ypin) / (2 * pi * frequency)
meas ac c_ff find cpin at=10e9
.endc
.end
