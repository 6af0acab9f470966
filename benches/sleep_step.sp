VARLIN first conversion after a long sleep, 1 mV on the unsafe side of one break
.include spice/varlin_core.spice
.include spice/varlin_cosim.spice
.include spice/varlin_control_cosim.spice
.include benches/environment.inc

* THERMISTOR
* The operating point is taken with pd high, which is the macro after a sleep of any length.
* The ground switch is open, so the break taps sit near vref, while the flash references
* r1..r3 and the segment ends float down to a few tens of mV. After release the taps fall
* into place from ladder_en at cycle 0. r1..r3 join them at cycle 3 and pull them down by
* charge sharing, so at the coarse strobe every flash reference comes from below, and a
* lagging one reads the input high. The point under test is therefore 1 mV below the break.
* The 40 C break is C1's against t4, which the mux never switches. It strobes in cycle 2,
* before that charge sharing, with t4 falling from vref, so a lagging t4 reads the input low
* and the point is 1 mV above.
.param above = {abs(tbreak - 40) < 0.5 ? 1 : 0}
.param test_ratio = {ratio(tbreak) + (above > 0.5 ? 1m : -1m)/vref}
.param tsense = {temp_of_ratio(test_ratio)}
vtemperature temperature 0 {tsense}

* IDEAL CODE
.param ideal_code = {converter_code(test_ratio)}
.csparam expected = {ideal_code}
.csparam test_mv = {1000*vref*test_ratio}

* POWER-DOWN
* Reset ends at 100 ns with pd still high. pd falls at 140 ns, 16 ns before a clk rise, and
* the first valid code follows about 18 cycles later, near 1281 ns.
vpowerdown pd_source 0 pwl(0 {vdd} 140n {vdd} 140.2n 0)

* MACRO
xdut vin vref clk rst_n pd code0 code1 code2 code3 code4 code5 valid vdd 0 varlin_cosim

* Default tolerance and step, as in the step bench.
.options reltol=1e-3
.tran 0.1n 1340n 0 2n
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(valid) v(vdd)

* FIRST VALID CODE
* Each measure starts from a value that fails the test, which a failed measure keeps.
.control
run
let half = 0.5*v(vdd)[0]
let code_now = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half)

let valid_first = -1
meas tran valid_first when v(valid)=$&half rise=1
let code = -1
if valid_first gt 0
  let at_first = valid_first + 20n
  meas tran code find code_now at=$&at_first
end

echo "test_mv = $&test_mv"
echo "ideal_code = $&expected"
if code ge 0
  let code_error_lsb = abs(code - expected)
  echo "code_error_lsb = $&code_error_lsb"
else
  echo "sleep_step: no valid code within the run, so no error is given"
end
.endc
.end
