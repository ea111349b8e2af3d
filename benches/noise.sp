noomix noise figure, estimated with the quad frozen at its lo extremes
* .noise cannot follow the switching, so the quad is held in each of its two states in turn and the
* post script folds the rf band and its image to the if with (2/pi)^2 each. noise folded from the lo
* harmonics and the quad's own noise while it switches are left out, so nf_ssb_db is an estimate.
* a = 0.26 v is the lo fundamental per side at the quad bases, 0.261 v in the tt schematic conversion
* run (peaks 0.27 v). the lo path and cq are left out, so the quad bases see their 630 ohm resistors only.
.include $ROOT/circuits/gm_pair.spice
.include $ROOT/circuits/quad.spice
.include $ROOT/circuits/if_load.spice

* klu breaks .noise, so the sparse solver is asked for by name
.options sparse

.param a=0.26 state=1
vcc vcc 0 {vdd}
xbias vcc 0 vb_gm vb_quad vb_lo vb_ptat vb_ztc vg_sink bias

* rf from 50 ohm
vrf rfs 0 dc 0 ac 1
rrf rfs rf 50
xrfbal rf rbp rbn 0 rf_balun
xls1 rbp rfp coil l=1.3n
xls2 rbn rfn coil l=1.3n

* gm pair and its coils
xgm rfp rfn cp cn ep en tail dp dn mon vb_gm vb_ptat 0 gm_pair
xle1 ep tail coil l=1.4n
xle2 en tail coil l=1.4n
xlc1 dp vcc coil l=6n
xlc2 dn vcc coil l=6n
xcc1 cp e1 cap_cmim w=36u l=36u
xcc2 cn e2 cap_cmim w=36u l=36u

* quad bases frozen at vb_quad + a and vb_quad - a, swapped when state = -1
vhigh high vb_quad dc {state*a}
vlow vb_quad low dc {state*a}
xrq1 bp high 0 rppd w=2u l=4.6u
xrq2 bn low 0 rppd w=2u l=4.6u

* quad, its sink chokes and the collector ammeters
xquad bp bn e1 e2 qop qon s1 s2 vb_ztc 0 quad
xlq1 s1 e1 coil l=6n
xlq2 s2 e2 coil l=6n
vmp op qop dc 0
vmn on qon dc 0

* if load, and a differential test current that only the transimpedance run turns on
xload op on ifp ifn vcc 0 vg_sink if_load
iifp op 0 dc 0 ac 0
iifn on 0 dc 0 ac 0 180
rif1 ifp 0 2k
cif1 ifp 0 1p
rif2 ifn 0 2k
cif2 ifn 0 1p

* wire loads of the top level
xw3 rfp 0 cparasitic c=20f
xw4 rfn 0 cparasitic c=20f
xw5 ifp 0 cparasitic c=30f
xw6 ifn 0 cparasitic c=30f

* estimated wire loads inside the core, the gm bases from the c extraction (72 to 90 ff)
xwr1 rfp 0 cparasitic c=80f
xwr2 rfn 0 cparasitic c=80f
xwc1 cp 0 cparasitic c=20f
xwc2 cn 0 cparasitic c=20f
xwe1 e1 0 cparasitic c=20f
xwe2 e2 0 cparasitic c=20f
xwb1 bp 0 cparasitic c=20f
xwb2 bn 0 cparasitic c=20f
xwo1 op 0 cparasitic c=20f
xwo2 on 0 cparasitic c=20f
xwg1 ep 0 cparasitic c=20f
xwg2 en 0 cparasitic c=20f

.control
foreach value 1 -1
  alterparam state = $value
  reset
  if $value > 0
    set side = plus
  else
    set side = minus
  end

  * noise at rf, image and if
  noise v(op,on) vrf lin 1 5.81e9 5.81e9 1
  print all > noise_{$side}_rf.txt
  noise v(op,on) vrf lin 1 5.77e9 5.77e9 1
  print all > noise_{$side}_image.txt
  noise v(ifp,ifn) vrf lin 1 20e6 20e6 1
  print all > noise_{$side}_if.txt

  * transconductance to the quad output current
  ac lin 1 5.81e9 5.81e9
  let g_siemens = mag(i(vmp) - i(vmn)) / mag(v(rfs))
  let h_volt = mag(v(op) - v(on)) / mag(v(rfs))
  print frequency g_siemens h_volt > ac_{$side}_rf.txt
  ac lin 1 5.77e9 5.77e9
  let g_siemens = mag(i(vmp) - i(vmn)) / mag(v(rfs))
  let h_volt = mag(v(op) - v(on)) / mag(v(rfs))
  print frequency g_siemens h_volt > ac_{$side}_image.txt

  * transimpedance of the if load, 1 a differential into the quad outputs
  alter vrf acmag = 0
  alter iifp acmag = 0.5
  alter iifn acmag = 0.5
  ac lin 1 20e6 20e6
  let z_t_ohm = mag(v(ifp) - v(ifn))
  print frequency z_t_ohm > ac_{$side}_if.txt
end
.endc
.end
