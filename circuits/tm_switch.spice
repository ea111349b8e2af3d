* tm_switch: level shifters, monitor transmission gates and detector sink gate drive
.subckt tm_switch sel_det sel_tail hold mon det_gate vg_sink dcmon vcc gnd

* detector select level shifter
xm1 xd sel_det gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; beats the pull-up at 1.08 v gate drive
xm2 xd gnd vcc vcc sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up, off state when sel_det is low or vdd absent
xm3 end xd gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter
xm4 end xd vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; inverter
xm5 enbd end gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; complement
xm6 enbd end vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; complement

* tail select level shifter
xm7 xt sel_tail gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; as xm1
xm8 xt gnd vcc vcc sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm2
xm9 ent xt gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter
xm10 ent xt vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; inverter
xm11 enbt ent gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; complement
xm12 enbt ent vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; complement

* hold to dcmon
xm13 hold end dcmon gnd sg13_hv_nmos w=10u l=0.45u ng=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; conducts near ground only, the pmos takes the 2 v hold level
xm14 hold enbd dcmon vcc sg13_hv_pmos w=20u l=0.45u ng=4 as=1.7p ad=1.7p ps=11.36u pd=11.36u ; settles the 10 pf dcmon load within a few ns

* mon to dcmon
xm15 mon ent dcmon gnd sg13_hv_nmos w=10u l=0.45u ng=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; mon sits near 26 mv, the nmos carries it
xm16 mon enbt dcmon vcc sg13_hv_pmos w=20u l=0.45u ng=4 as=1.7p ad=1.7p ps=11.36u pd=11.36u ; keeps the gate symmetric for a high mon

* detector sink gate
xm17 vg_sink end det_gate gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; passes the 1.3 v sink bias, only a gate load
xm18 det_gate enbd gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the sink off when deselected
.ends tm_switch
