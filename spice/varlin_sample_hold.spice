.subckt varlin_sample_hold vin vhold sample vdd vss

* GATE DRIVE
* The chain orders the edges at the end of track: main NMOS off, then the NMOS
* dummy on and the main PMOS off, then the PMOS dummy on. Each dummy therefore
* takes its channel charge from a node that is already isolated.
xbuf_n  sample_b sample vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ one stdcell input load on sample
xbuf_p  sample_b sample vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xgn_n   gate_n sample_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ 3 um of switch and dummy gate, edges of a few tens of ps
xgn_p   gate_n sample_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xgp_n   gate_p gate_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xgp_p   gate_p gate_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdp_n   dummy_p gate_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdp_p   dummy_p gate_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* SWITCH
* The input stays below 0.41 V, so the NMOS carries the signal. The PMOS
* conducts only near the top of the range at the fast corner.
xsw_n   vin gate_n vhold vss sg13_lv_nmos w=2u l=0.13u ng=1     $ keeps tau under 16 ns at slow and 0.4 V, larger adds dummy gate leakage
xsw_p   vin gate_p vhold vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ small, its junction leaks into vhold at 95 C

* CHARGE CANCELLATION
xdum_n  vhold gate_p vhold vss sg13_lv_nmos w=1u l=0.13u ng=1   $ half of xsw_n, takes back the hold side's half of the channel charge
xdum_p  vhold dummy_p vhold vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ half of xsw_p

* Behind the bridge's 4.6 kOhm the switch input is a weak node, and without
* this capacitor well over half of the channel charge goes to vhold, which the
* half-size dummy cannot cancel. The sample_hold bench (schematic, fast, the
* comparator bank as load) gave a pedestal of 0.75 mV without it and 0.026 mV
* with it.
xsplit  vin vss cap_cmim w=14.1u l=14.1u                      $ 0.3 pF, its pole with the bridge costs about 1.4 ns of tau

* HOLD CAPACITOR
xhold   vhold vss cap_cmim w=25.8u l=25.8u                    $ 1.0 pF, with 0.75 pF of comparator sampling nodes during track

.ends varlin_sample_hold
