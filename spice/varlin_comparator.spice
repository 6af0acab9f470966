* StrongARM latch comparator with sampled PMOS inputs and a NOR output latch

.subckt varlin_comparator inp inn strobe out vdd vss

* EDGE ORDERING
* track closes the input switches and fire runs the latch. Each is released only after the other
* has gone through two more gates, so the switches open before the tail turns on. The path back
* to track is slowed to a few nanoseconds by a weak pull-down into 20 fF, because the switches
* must not close before the tail and the gates have fallen back to their sampled state. Closing
* earlier dumps the bootstrapped gate charge onto vhold and the reference taps.
* A PMOS that is off in power-down (strobe low) is 0.3 um long to cut its leakage at fast. The
* NMOS stay at minimum length, because longer ones leak more in this kit. Stacked NMOS are
* avoided, because their floating middle nodes stop the operating point converging at slow.
xstrobe_b_n strobe_b strobe vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1           $ one gate load, low leakage
xstrobe_b_p strobe_b strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1           $ one gate load

xtrack_n1 track strobe vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1               $ NOR(strobe, fire_late), weak so that cancel keeps pace
xtrack_n2 track fire_late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1             $ holds the switches open through the reset
xtrack_p1 track_mid strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1              $ series pair, twice the inverter
xtrack_p2 track fire_late track_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1         $ series pair, twice the inverter

xcancel_n cancel track vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1               $ weak, raises the threshold toward switch turn-off
xcancel_p cancel track vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1                 $ off in power-down, long

xtrack_b_n track_b track vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1              $ delay stage, light load on track
xtrack_b_p track_b track vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1               $ off in power-down, long
xtrack_late_n track_late track_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      $ delay stage
xtrack_late_p track_late track_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1      $ delay stage

xfire_n1 fire strobe_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1                $ NOR(strobe_b, track_late), resets fast
xfire_n2 fire track_late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1              $ matches fire_n1
xfire_p1 fire_mid strobe_b vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1               $ off in power-down, long
xfire_p2 fire track_late fire_mid vdd sg13_lv_pmos w=1u l=0.3u ng=1            $ off in power-down, long

xfire_b_n fire_b fire vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1                 $ fires the tail, low leakage
xfire_b_p fire_b fire vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1                   $ drives six reset gates quickly
xfire_late_n fire_late fire_b vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1         $ weak, holds the switches open
xfire_late_c fire_late vss cap_cmim w=3.7u l=3.7u                              $ 20 fF, sets the reset delay
xfire_late_p fire_late fire_b vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1          $ off in power-down, long

* INPUT FILTERS
* A reference tap sits behind up to 170 kOhm with about 30 fF, so any charge the switch
* puts on the input shows there at once. The two RC sections hold the input side of the
* switch apart from the pin, long enough for the dummy below to take its charge back.
xfilter_p1 inp inp_a vss rhigh w=0.5u l=3.4u b=0                               $ 10 kOhm, more slows the reference settling
xfilter_p2 inp_a inp_f vss rhigh w=0.5u l=3.4u b=0                             $ 10 kOhm
xfilter_cp1 inp_a vss cap_cmim w=2.8u l=2.8u                                   $ 12 fF
xfilter_cp2 inp_f vss cap_cmim w=2.8u l=2.8u                                   $ 12 fF
xfilter_n1 inn inn_a vss rhigh w=0.5u l=3.4u b=0                               $ identical to filter_p1
xfilter_n2 inn_a inn_f vss rhigh w=0.5u l=3.4u b=0                             $ identical to filter_p2
xfilter_cn1 inn_a vss cap_cmim w=2.8u l=2.8u                                   $ identical to filter_cp1
xfilter_cn2 inn_f vss cap_cmim w=2.8u l=2.8u                                   $ identical to filter_cp2

* INPUT SAMPLING
* NMOS alone, because the inputs stay below 0.45 V where a PMOS switch has no gate drive.
* The PMOS dummies stay off at these inputs, so cancel couples only their overlap, which
* matches the switch overlap that track feeds through after the switch has opened.
* The switches and dummies carry their drawn junctions. The PCell widens a diffusion narrower
* than 0.3 um to fit its contact, which doubles the area of the kit's default and its leakage.
xswitch_p inp_f track inp_s vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u $ small channel charge, settles in the track time
xswitch_n inn_f track inn_s vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u $ identical to switch_p
xdummy_p inp_f cancel inp_f vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u $ minimum width, near the switch feedthrough
xdummy_n inn_f cancel inn_f vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u $ identical to dummy_p
xhold_p inp_s vss cap_cmim w=8.2u l=8.2u                                       $ 100 fF, holds down the gate bootstrap
xhold_n inn_s vss cap_cmim w=8.2u l=8.2u                                       $ identical to hold_p

* STRONGARM
* The tail is a resistor in triode, so the pair current at 0.07 V and fast is several times that
* at 0.40 V and slow. At 0.07 V the drains then reach the tail before the cross pairs regenerate,
* the pair leaves saturation, and the cross pairs' mismatch comes through at most of its own size.
* A wider and longer pair integrates more before that point. At 0.40 V and slow the pair runs in
* weak inversion, and its sampled gates ride up with the tail through the overlap capacitance.
* ng is the drawn finger count. The kit's model scales the current with the finger width, and a
* single PMOS finger wider than about 12 um carries a third of the current per um.
* Tail, drains and outputs all reset to ground, so the sampled gates return to their sampled
* voltage before the switches close.
xtail tail fire_b vdd vdd sg13_lv_pmos w=6u l=0.75u ng=2                       $ speed of the drawn bank at slow, against offset at 0.07 V and fast
xinput_p drain_p inp_s tail vdd sg13_lv_pmos w=36u l=0.5u ng=4                 $ 18 um2 for 0.7 mV pair sigma, integration gain at 0.07 V against speed at 0.4 V
xinput_n drain_n inn_s tail vdd sg13_lv_pmos w=36u l=0.5u ng=4                 $ identical to input_p
xcross_pp decide_n decide_p drain_p vdd sg13_lv_pmos w=12u l=0.25u ng=4        $ largest share after the pair, short for faster regeneration
xcross_pn decide_p decide_n drain_n vdd sg13_lv_pmos w=12u l=0.25u ng=4        $ identical to cross_pp
xcross_np decide_n decide_p vss vss sg13_lv_nmos w=2.5u l=1u ng=4              $ weak, so it turns on late at fast; less load on the decision node
xcross_nn decide_p decide_n vss vss sg13_lv_nmos w=2.5u l=1u ng=4              $ identical to cross_np
xreset_tail tail fire_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2               $ clears the tail within the reset delay
xreset_dp drain_p fire_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1              $ clears the drain within the reset delay
xreset_dn drain_n fire_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1              $ identical to reset_dp
xreset_op decide_p fire_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1             $ clears the output within the reset delay
xreset_on decide_n fire_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1             $ identical to reset_op

* NOR OUTPUT LATCH
* decide_p rises when inp is above inn, and both sides reset low, where the latch holds. Each
* decision node drives one matched inverter, because a NOR input loads its node differently in
* each latch state and the previous decision would then show as hysteresis. At 0.40 V and slow
* the winning node climbs slowly past 0.5 V, so the sense inverters trip low. Both nodes rise
* together to about 0.4 V before they split, and the threshold must stay above that.
xsense_p_n set_b decide_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1             $ low threshold for speed at slow, wider leaks in power-down
xsense_p_p set_b decide_p vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1             $ weak, lowers the threshold
xsense_n_n clear_b decide_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1           $ identical to sense_p_n
xsense_n_p clear_b decide_n vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1           $ identical to sense_p_p
xset_n set set_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1                      $ one gate load
xset_p set set_b vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1                       $ off in power-down, long
xclear_n clear clear_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1                $ one gate load
xclear_p clear clear_b vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1                 $ off in power-down, long

xheld_b_n1 held_b set vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1                 $ NOR(set, held)
xheld_b_n2 held_b held vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1                $ NOR(set, held)
xheld_b_p1 held_b_mid set vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1                $ series pair, low leakage
xheld_b_p2 held_b held held_b_mid vdd sg13_lv_pmos w=1u l=0.3u ng=1            $ series pair, low leakage
xheld_n1 held clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1                   $ NOR(clear, held_b)
xheld_n2 held held_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1                  $ NOR(clear, held_b)
xheld_p1 held_mid clear vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1                  $ series pair, low leakage
xheld_p2 held held_b held_mid vdd sg13_lv_pmos w=1u l=0.3u ng=1                $ series pair, low leakage

xout_n out held_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1                     $ one register input and its wire
xout_p out held_b vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1                      $ off in power-down when out is low, long

.ends varlin_comparator
