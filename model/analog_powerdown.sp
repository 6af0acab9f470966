VARLIN analog core in power-down, for the model's power-down current
.include spice/varlin_core.spice

* SUPPLY, REFERENCE AND INPUT
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
vref_meter vref_source vref 0
vinput vin 0 0.235
vlow low 0 0

* CORE
* Every control input is low, as the control holds them in power-down.
xcore vin vref low low low low low
+ low low low low low low low low low low low low low
+ c1 c5 f1 f2 f3 vdd 0 varlin_core

.control
op
let analog_powerdown = i(vref_meter) - i(vsupply)
echo "analog_powerdown = $&analog_powerdown"
.endc

.end
