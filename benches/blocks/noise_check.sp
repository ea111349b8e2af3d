kit noise check, rppd and sg13_hv_nmos against their thermal noise
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27

* klu breaks .noise, so the sparse solver is asked for by name
.options sparse

* quad base resistor, 630 ohm
iresistor 0 r dc 0 ac 1
xr r 0 0 rppd w=2u l=4.6u

* if follower sink fully on at zero drain voltage, where another kit reads negative noise
iswitch 0 d dc 0 ac 1
vswitch g 0 dc 3.3
xswitch d g 0 0 sg13_hv_nmos w=40u l=1u ng=8 as=13.6p ad=13.6p ps=48u pd=48u

* the same sink in saturation, its drain held at 1.5 v through a noiseless choke
isink 0 s dc 0 ac 1
vdrain drain 0 dc 1.5
lfeed drain s 10
vgate gs 0 dc 1.0 ac 0
xsink s gs 0 0 sg13_hv_nmos w=40u l=1u ng=8 as=13.6p ad=13.6p ps=48u pd=48u

.control
set num_threads=1
noise v(r) iresistor lin 1 20e6 20e6 1
print onoise_spectrum > check_resistor.txt
noise v(d) iswitch lin 1 20e6 20e6 1
print onoise_spectrum > check_switch.txt
noise v(s) isink lin 1 20e6 20e6 1
print inoise_spectrum > check_sink.txt

ac lin 1 20e6 20e6
let r_resistor = real(v(r))
let r_switch = real(v(d))
let z_sink = mag(v(s))
print r_resistor r_switch z_sink > check_ac.txt

* sink drain voltage for 1 v at its gate, gm times z_sink
alter isink acmag = 0
alter vgate acmag = 1
ac lin 1 20e6 20e6
let v_sink = mag(v(s))
print v_sink >> check_ac.txt
.endc
.end
