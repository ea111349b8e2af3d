Bias
====

Design
------

The bias block contains a self-biased PTAT core, a zero-TC current, three VCC-referenced base levels and the reference nodes of every sink in the macro. The core is a delta-Vbe pair (npn13G2 Nx = 1 against Nx = 8, 50 uA per side) with a 1.08 kΩ rppd emitter resistor, an sg13_hv PMOS mirror on top and sg13_hv NMOS cascodes that hold the Nx = 8 device near one Vbe of Vce at any supply. PMOS copies of the core current on the same gate line feed the other cells. The PMOS line runs at l = 2 µm and 16 µm of width per 50 uA, and the cascodes are 16 µm wide at l = 1 µm, so that the stack of a PMOS Vdsat, a cascode Vgs and one Vbe fits in 3.0 V at 125 C with the slow MOS models.

Start-up is a weak PMOS pull-up (xmpu) on a kick node that turns on an NMOS (xmsu) from the PMOS gate line into the core's diode. A copy of the core's diode (xqsd) pulls the kick down once the core conducts, and an NMOS follower of the cascode gate (xmkc) catches the kick near the diode's own level, so that xqsd stays out of saturation and xmsu sees about zero Vgs.

The zero-TC current (0.3 mA) is 39 % PTAT plus 61 % Vbe/R from a Vbe-over-R cell of 12.3 kΩ. The reference of the gm and LO tails (0.25 mA at tt, on vb_ptat) is 70 % PTAT and 30 % Vbe/R, which raises the tails at -40 C for the input compression point and lowers them at 125 C. vb_ptat is the base of four reference npn units at a twelfth of the tail unit density, and vb_ztc of one npn at half its sink unit's current. Their emitter resistors add VT ln 12 and VT ln 2, so that a sink of unit density copies them. The vb_ptat reference and the PTAT core's emitter resistor are each four parallel rppd strips, so that the area and sheet mismatch of single devices averages out. Each has an npn beta helper whose collector sits one NMOS Vgs below VCC. A resistor in each reference collector (20 kΩ for xqv, 1.8 kΩ for the xqp units, 1.5 kΩ for xqz) drops 0.45 to 0.52 V, so the reference devices stay under 1.5 V Vce, and a cap_cmim on each collector node (0.8, 1.0 and 1.7 pF) sets the loop's dominant pole. vg_sink is a diode-connected half-unit sg13_hv NMOS at 125 uA. The quad sinks run at 0.6 mA per unit, so each side carries about 2.4 mA at tt.

vb_gm and vb_lo are a PTAT drop from VCC buffered by an npn follower at 0.2 mA on an sg13_hv NMOS sink. vb_quad is a node 2.17 V below VCC, set by the zero-TC current in an rppd, with two diodes above it fed from a 20 kΩ rppd and a 0.2 mA follower whose collector drops 0.35 V on a 0.9 kΩ rppd.

Operating point
---------------

Every MOS of the bias block and every sink that copies one of its references, from one operating point of the whole macro on the schematic at each corner with the LO and RF off (`make bias-table`). The tables are those of the earlier bias (0.345 mA zero-TC reference, 0.35 mA followers, one xqp) and have not been rerun since. The margin is Vds - Vdsat for a MOS, with Vdsat as the kit's PSP model gives it, and Vce - 0.4 V for an npn13G2. The outputs of the same runs:

.. list-table::
   :header-rows: 1

   * - Output
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - VCC - vb_gm (V)
     - 1.340
     - 1.436
     - 1.283
     - 1.279
   * - VCC - vb_lo (V)
     - 1.131
     - 1.160
     - 1.120
     - 1.114
   * - VCC - vb_quad (V)
     - 1.363
     - 1.539
     - 1.242
     - 1.250
   * - vb_ptat (V)
     - 1.019
     - 0.984
     - 1.052
     - 1.042
   * - vb_ztc (V)
     - 0.977
     - 0.905
     - 1.032
     - 1.022
   * - vg_sink (V)
     - 1.299
     - 1.515
     - 1.233
     - 1.159
   * - gm tail current (mA)
     - 6.083
     - 6.151
     - 4.910
     - 6.213
   * - quad sink current, each side (mA)
     - 2.782
     - 2.519
     - 2.458
     - 3.118
   * - supply current, LO and RF off (mA)
     - 20.295
     - 20.426
     - 16.346
     - 20.855

Devices at each corner:

tt, lowest margin 0.316 V (xbias.xq2):

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Current (uA)
     - Vds or Vce (V)
     - Vdsat or limit (V)
     - Margin (V)
   * - xbias.xmp1
     - pmos
     - 50.79
     - 1.476
     - 0.434
     - 1.042
   * - xbias.xmp2
     - pmos
     - 50.75
     - 1.324
     - 0.434
     - 0.890
   * - xbias.xmn1
     - nmos
     - 50.79
     - 1.054
     - 0.231
     - 0.822
   * - xbias.xmn2
     - nmos
     - 50.75
     - 1.204
     - 0.231
     - 0.973
   * - xbias.xq1
     - npn
     - 50.59
     - 0.771
     - 0.400
     - 0.371
   * - xbias.xq2
     - npn
     - 50.75
     - 0.716
     - 0.400
     - 0.316
   * - xbias.xmsu
     - nmos
     - 1.363e-12
     - 1.206
     - 0.101
     - 1.104
   * - xbias.xmpu
     - pmos
     - 11.71
     - 2.568
     - 1.640
     - 0.928
   * - xbias.xqsd
     - npn
     - 50.54
     - 0.732
     - 0.400
     - 0.332
   * - xbias.xmkc
     - nmos
     - 38.83
     - 2.568
     - 0.266
     - 2.302
   * - xbias.xmpg
     - pmos
     - 126.2
     - 2.001
     - 0.435
     - 1.566
   * - xbias.xmng
     - nmos
     - 126.2
     - 1.299
     - 0.492
     - 0.807
   * - xbias.xmpc
     - pmos
     - 25.42
     - 1.772
     - 0.434
     - 1.338
   * - xbias.xqv
     - npn
     - 25.35
     - 1.025
     - 0.400
     - 0.625
   * - xbias.xqvf
     - npn
     - 61.83
     - 0.914
     - 0.400
     - 0.514
   * - xbias.xmpv
     - pmos
     - 61.83
     - 1.395
     - 0.476
     - 0.919
   * - xbias.xmpp
     - pmos
     - 176.1
     - 1.487
     - 0.435
     - 1.052
   * - xbias.xmpd
     - pmos
     - 75.97
     - 1.487
     - 0.476
     - 1.011
   * - xbias.xqp
     - npn
     - 251.9
     - 1.161
     - 0.400
     - 0.761
   * - xbias.xqpf
     - npn
     - 113.4
     - 0.944
     - 0.400
     - 0.544
   * - xbias.xmpf
     - nmos
     - 113.4
     - 1.336
     - 0.273
     - 1.064
   * - xbias.xmps
     - nmos
     - 100.2
     - 1.019
     - 0.491
     - 0.528
   * - xbias.xmzp
     - pmos
     - 136.1
     - 1.531
     - 0.435
     - 1.096
   * - xbias.xmzc
     - pmos
     - 211.4
     - 1.531
     - 0.476
     - 1.055
   * - xbias.xqz
     - npn
     - 347.4
     - 1.098
     - 0.400
     - 0.698
   * - xbias.xqzf
     - npn
     - 108.9
     - 0.992
     - 0.400
     - 0.592
   * - xbias.xmzf
     - nmos
     - 108.9
     - 1.331
     - 0.269
     - 1.062
   * - xbias.xmzs
     - nmos
     - 99.97
     - 0.977
     - 0.491
     - 0.486
   * - xbias.xmgs
     - nmos
     - 106.1
     - 2.791
     - 0.498
     - 2.293
   * - xbias.xqgm
     - npn
     - 366.3
     - 1.340
     - 0.400
     - 0.940
   * - xbias.xmgf
     - nmos
     - 358.8
     - 1.960
     - 0.495
     - 1.466
   * - xbias.xmls
     - nmos
     - 106.7
     - 3.000
     - 0.498
     - 2.502
   * - xbias.xqlo
     - npn
     - 363.9
     - 1.131
     - 0.400
     - 0.731
   * - xbias.xmlf
     - nmos
     - 360.8
     - 2.169
     - 0.495
     - 1.673
   * - xbias.xqqs
     - npn
     - 347.5
     - 1.117
     - 0.400
     - 0.717
   * - xbias.xdq1
     - npn
     - 26.23
     - 0.753
     - 0.400
     - 0.353
   * - xbias.xdq2
     - npn
     - 26.23
     - 0.753
     - 0.400
     - 0.353
   * - xbias.xqq
     - npn
     - 365.1
     - 1.024
     - 0.400
     - 0.624
   * - xbias.xmqf
     - nmos
     - 358.6
     - 1.937
     - 0.495
     - 1.443
   * - xcore.xgm.xqta to xqth
     - npn
     - 760.4
     - 0.953
     - 0.400
     - 0.553
   * - xcore.xquad.xqs1a to xqs1d
     - npn
     - 695.4
     - 0.949
     - 0.400
     - 0.549
   * - xcore.xquad.xqs2a to xqs2d
     - npn
     - 695.4
     - 0.949
     - 0.400
     - 0.549
   * - xcore.xload.xms1
     - nmos
     - 1009
     - 1.292
     - 0.492
     - 0.799
   * - xcore.xload.xms2
     - nmos
     - 1009
     - 1.292
     - 0.492
     - 0.799
   * - xlobuf.xq3
     - npn
     - 2512
     - 1.162
     - 0.400
     - 0.762
   * - xdet.xm1
     - nmos
     - 6.04e-09
     - 2.042
     - 0.101
     - 1.941

ss_hot, lowest margin 0.163 V (xcore.xquad.xqs1a):

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Current (uA)
     - Vds or Vce (V)
     - Vdsat or limit (V)
     - Margin (V)
   * - xbias.xmp1
     - pmos
     - 61.02
     - 1.226
     - 0.568
     - 0.658
   * - xbias.xmp2
     - pmos
     - 61.11
     - 1.481
     - 0.568
     - 0.913
   * - xbias.xmn1
     - nmos
     - 61.02
     - 1.093
     - 0.297
     - 0.796
   * - xbias.xmn2
     - nmos
     - 61.11
     - 0.840
     - 0.298
     - 0.542
   * - xbias.xq1
     - npn
     - 60.33
     - 0.682
     - 0.400
     - 0.282
   * - xbias.xq2
     - npn
     - 61.11
     - 0.603
     - 0.400
     - 0.203
   * - xbias.xmsu
     - nmos
     - 1.422e-09
     - 0.838
     - 0.134
     - 0.703
   * - xbias.xmpu
     - pmos
     - 6.68
     - 2.398
     - 1.459
     - 0.938
   * - xbias.xqsd
     - npn
     - 60.22
     - 0.602
     - 0.400
     - 0.202
   * - xbias.xmkc
     - nmos
     - 53.54
     - 2.398
     - 0.360
     - 2.037
   * - xbias.xmpg
     - pmos
     - 151.8
     - 1.485
     - 0.569
     - 0.917
   * - xbias.xmng
     - nmos
     - 151.8
     - 1.515
     - 0.651
     - 0.863
   * - xbias.xmpc
     - pmos
     - 30.58
     - 1.671
     - 0.568
     - 1.103
   * - xbias.xqv
     - npn
     - 30.4
     - 0.652
     - 0.400
     - 0.252
   * - xbias.xqvf
     - npn
     - 48.1
     - 0.759
     - 0.400
     - 0.359
   * - xbias.xmpv
     - pmos
     - 48.1
     - 1.376
     - 0.509
     - 0.867
   * - xbias.xmpp
     - pmos
     - 212
     - 1.296
     - 0.569
     - 0.728
   * - xbias.xmpd
     - pmos
     - 59.09
     - 1.296
     - 0.509
     - 0.787
   * - xbias.xqp
     - npn
     - 270.5
     - 0.920
     - 0.400
     - 0.520
   * - xbias.xqpf
     - npn
     - 158.4
     - 0.620
     - 0.400
     - 0.220
   * - xbias.xmpf
     - nmos
     - 158.4
     - 1.397
     - 0.371
     - 1.026
   * - xbias.xmps
     - nmos
     - 117.5
     - 0.984
     - 0.650
     - 0.334
   * - xbias.xmzp
     - pmos
     - 164
     - 1.380
     - 0.569
     - 0.811
   * - xbias.xmzc
     - pmos
     - 164.7
     - 1.380
     - 0.510
     - 0.870
   * - xbias.xqz
     - npn
     - 328.2
     - 0.913
     - 0.400
     - 0.513
   * - xbias.xqzf
     - npn
     - 140.3
     - 0.719
     - 0.400
     - 0.319
   * - xbias.xmzf
     - nmos
     - 140.3
     - 1.375
     - 0.355
     - 1.021
   * - xbias.xmzs
     - nmos
     - 116.4
     - 0.905
     - 0.650
     - 0.256
   * - xbias.xmgs
     - nmos
     - 124
     - 2.328
     - 0.654
     - 1.674
   * - xbias.xqgm
     - npn
     - 449.6
     - 1.436
     - 0.400
     - 1.036
   * - xbias.xmgf
     - nmos
     - 427
     - 1.564
     - 0.651
     - 0.912
   * - xbias.xmls
     - nmos
     - 124.7
     - 2.605
     - 0.655
     - 1.950
   * - xbias.xqlo
     - npn
     - 440.5
     - 1.160
     - 0.400
     - 0.760
   * - xbias.xmlf
     - nmos
     - 430.5
     - 1.840
     - 0.652
     - 1.188
   * - xbias.xqqs
     - npn
     - 327.3
     - 0.756
     - 0.400
     - 0.356
   * - xbias.xdq1
     - npn
     - 32.76
     - 0.659
     - 0.400
     - 0.259
   * - xbias.xdq2
     - npn
     - 32.76
     - 0.659
     - 0.400
     - 0.259
   * - xbias.xqq
     - npn
     - 442.6
     - 1.082
     - 0.400
     - 0.682
   * - xbias.xmqf
     - nmos
     - 425.4
     - 1.461
     - 0.651
     - 0.810
   * - xcore.xgm.xqta to xqth
     - npn
     - 768.9
     - 0.599
     - 0.400
     - 0.199
   * - xcore.xquad.xqs1a to xqs1d
     - npn
     - 629.8
     - 0.563
     - 0.400
     - 0.163
   * - xcore.xquad.xqs2a to xqs2d
     - npn
     - 629.8
     - 0.563
     - 0.400
     - 0.163
   * - xcore.xload.xms1
     - nmos
     - 1184
     - 1.046
     - 0.650
     - 0.396
   * - xcore.xload.xms2
     - nmos
     - 1184
     - 1.046
     - 0.650
     - 0.396
   * - xlobuf.xq3
     - npn
     - 2652
     - 0.872
     - 0.400
     - 0.472
   * - xdet.xm1
     - nmos
     - 1.97e-06
     - 2.008
     - 0.134
     - 1.874

ss_cold, lowest margin 0.076 V (xbias.xqvf):

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Current (uA)
     - Vds or Vce (V)
     - Vdsat or limit (V)
     - Margin (V)
   * - xbias.xmp1
     - pmos
     - 35.9
     - 1.063
     - 0.329
     - 0.734
   * - xbias.xmp2
     - pmos
     - 35.94
     - 1.277
     - 0.329
     - 0.948
   * - xbias.xmn1
     - nmos
     - 35.9
     - 1.100
     - 0.185
     - 0.915
   * - xbias.xmn2
     - nmos
     - 35.94
     - 0.888
     - 0.186
     - 0.702
   * - xbias.xq1
     - npn
     - 35.76
     - 0.837
     - 0.400
     - 0.437
   * - xbias.xq2
     - npn
     - 35.94
     - 0.792
     - 0.400
     - 0.392
   * - xbias.xmsu
     - nmos
     - 1.885e-17
     - 0.886
     - 0.079
     - 0.807
   * - xbias.xmpu
     - pmos
     - 10.62
     - 2.186
     - 1.381
     - 0.805
   * - xbias.xqsd
     - npn
     - 35.75
     - 0.814
     - 0.400
     - 0.414
   * - xbias.xmkc
     - nmos
     - 25.13
     - 2.186
     - 0.207
     - 1.979
   * - xbias.xmpg
     - pmos
     - 89.23
     - 1.767
     - 0.330
     - 1.438
   * - xbias.xmng
     - nmos
     - 89.23
     - 1.233
     - 0.387
     - 0.845
   * - xbias.xmpc
     - pmos
     - 17.97
     - 1.328
     - 0.329
     - 0.999
   * - xbias.xqv
     - npn
     - 17.9
     - 1.285
     - 0.400
     - 0.885
   * - xbias.xqvf
     - npn
     - 62.1
     - 0.476
     - 0.400
     - 0.076
   * - xbias.xmpv
     - pmos
     - 62.1
     - 1.440
     - 0.424
     - 1.016
   * - xbias.xmpp
     - pmos
     - 124.3
     - 1.092
     - 0.330
     - 0.763
   * - xbias.xmpd
     - pmos
     - 76.09
     - 1.092
     - 0.425
     - 0.668
   * - xbias.xqp
     - npn
     - 200.3
     - 1.342
     - 0.400
     - 0.942
   * - xbias.xqpf
     - npn
     - 81.31
     - 0.636
     - 0.400
     - 0.236
   * - xbias.xmpf
     - nmos
     - 81.31
     - 1.313
     - 0.219
     - 1.094
   * - xbias.xmps
     - nmos
     - 72.06
     - 1.052
     - 0.387
     - 0.665
   * - xbias.xmzp
     - pmos
     - 96.14
     - 1.113
     - 0.330
     - 0.783
   * - xbias.xmzc
     - pmos
     - 211.5
     - 1.113
     - 0.425
     - 0.688
   * - xbias.xqz
     - npn
     - 307.5
     - 1.241
     - 0.400
     - 0.841
   * - xbias.xqzf
     - npn
     - 79.12
     - 0.658
     - 0.400
     - 0.258
   * - xbias.xmzf
     - nmos
     - 79.12
     - 1.310
     - 0.217
     - 1.093
   * - xbias.xmzs
     - nmos
     - 71.99
     - 1.032
     - 0.386
     - 0.646
   * - xbias.xmgs
     - nmos
     - 76.36
     - 2.601
     - 0.392
     - 2.209
   * - xbias.xqgm
     - npn
     - 255.7
     - 1.283
     - 0.400
     - 0.883
   * - xbias.xmgf
     - nmos
     - 250
     - 1.717
     - 0.390
     - 1.327
   * - xbias.xmls
     - nmos
     - 76.75
     - 2.765
     - 0.393
     - 2.373
   * - xbias.xqlo
     - npn
     - 253.6
     - 1.120
     - 0.400
     - 0.720
   * - xbias.xmlf
     - nmos
     - 251.4
     - 1.880
     - 0.390
     - 1.490
   * - xbias.xqqs
     - npn
     - 305.5
     - 0.862
     - 0.400
     - 0.462
   * - xbias.xdq1
     - npn
     - 16.18
     - 0.820
     - 0.400
     - 0.420
   * - xbias.xdq2
     - npn
     - 16.18
     - 0.820
     - 0.400
     - 0.420
   * - xbias.xqq
     - npn
     - 255.9
     - 0.984
     - 0.400
     - 0.584
   * - xbias.xmqf
     - nmos
     - 250.4
     - 1.758
     - 0.390
     - 1.368
   * - xcore.xgm.xqta to xqth
     - npn
     - 613.8
     - 0.679
     - 0.400
     - 0.279
   * - xcore.xquad.xqs1a to xqs1d
     - npn
     - 614.6
     - 0.717
     - 0.400
     - 0.317
   * - xcore.xquad.xqs2a to xqs2d
     - npn
     - 614.6
     - 0.717
     - 0.400
     - 0.317
   * - xcore.xload.xms1
     - nmos
     - 705.2
     - 0.983
     - 0.387
     - 0.597
   * - xcore.xload.xms2
     - nmos
     - 705.2
     - 0.983
     - 0.387
     - 0.597
   * - xlobuf.xq3
     - npn
     - 1969
     - 0.843
     - 0.400
     - 0.443
   * - xdet.xm1
     - nmos
     - 9.505e-13
     - 1.878
     - 0.079
     - 1.799

ff_cold, lowest margin 0.392 V (xbias.xq2):

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Current (uA)
     - Vds or Vce (V)
     - Vdsat or limit (V)
     - Margin (V)
   * - xbias.xmp1
     - pmos
     - 43.49
     - 1.765
     - 0.349
     - 1.416
   * - xbias.xmp2
     - pmos
     - 43.39
     - 1.200
     - 0.349
     - 0.851
   * - xbias.xmn1
     - nmos
     - 43.49
     - 1.006
     - 0.193
     - 0.813
   * - xbias.xmn2
     - nmos
     - 43.39
     - 1.565
     - 0.191
     - 1.374
   * - xbias.xq1
     - npn
     - 43.44
     - 0.830
     - 0.400
     - 0.430
   * - xbias.xq2
     - npn
     - 43.39
     - 0.792
     - 0.400
     - 0.392
   * - xbias.xmsu
     - nmos
     - 2.928e-15
     - 1.570
     - 0.079
     - 1.492
   * - xbias.xmpu
     - pmos
     - 18.69
     - 2.768
     - 1.854
     - 0.915
   * - xbias.xqsd
     - npn
     - 43.45
     - 0.832
     - 0.400
     - 0.432
   * - xbias.xmkc
     - nmos
     - 24.76
     - 2.768
     - 0.199
     - 2.570
   * - xbias.xmpg
     - pmos
     - 107.9
     - 2.441
     - 0.349
     - 2.092
   * - xbias.xmng
     - nmos
     - 107.9
     - 1.159
     - 0.404
     - 0.755
   * - xbias.xmpc
     - pmos
     - 21.76
     - 1.944
     - 0.349
     - 1.595
   * - xbias.xqv
     - npn
     - 21.73
     - 1.272
     - 0.400
     - 0.872
   * - xbias.xqvf
     - npn
     - 75.19
     - 1.153
     - 0.400
     - 0.753
   * - xbias.xmpv
     - pmos
     - 75.19
     - 1.372
     - 0.452
     - 0.920
   * - xbias.xmpp
     - pmos
     - 150.4
     - 1.713
     - 0.349
     - 1.363
   * - xbias.xmpd
     - pmos
     - 92.41
     - 1.713
     - 0.452
     - 1.261
   * - xbias.xqp
     - npn
     - 242.8
     - 1.324
     - 0.400
     - 0.924
   * - xbias.xqpf
     - npn
     - 90.94
     - 1.260
     - 0.400
     - 0.860
   * - xbias.xmpf
     - nmos
     - 90.94
     - 1.298
     - 0.222
     - 1.076
   * - xbias.xmps
     - nmos
     - 87.3
     - 1.042
     - 0.403
     - 0.639
   * - xbias.xmzp
     - pmos
     - 116.3
     - 1.733
     - 0.349
     - 1.383
   * - xbias.xmzc
     - pmos
     - 256.7
     - 1.733
     - 0.452
     - 1.280
   * - xbias.xqz
     - npn
     - 372.9
     - 1.221
     - 0.400
     - 0.821
   * - xbias.xqzf
     - npn
     - 90.05
     - 1.281
     - 0.400
     - 0.881
   * - xbias.xmzf
     - nmos
     - 90.05
     - 1.297
     - 0.221
     - 1.076
   * - xbias.xmzs
     - nmos
     - 87.21
     - 1.022
     - 0.403
     - 0.619
   * - xbias.xmgs
     - nmos
     - 94.12
     - 3.196
     - 0.411
     - 2.785
   * - xbias.xqgm
     - npn
     - 311.8
     - 1.279
     - 0.400
     - 0.879
   * - xbias.xmgf
     - nmos
     - 309.5
     - 2.321
     - 0.408
     - 1.913
   * - xbias.xmls
     - nmos
     - 94.6
     - 3.361
     - 0.412
     - 2.949
   * - xbias.xqlo
     - npn
     - 312
     - 1.114
     - 0.400
     - 0.714
   * - xbias.xmlf
     - nmos
     - 311.1
     - 2.486
     - 0.409
     - 2.077
   * - xbias.xqqs
     - npn
     - 374.9
     - 1.453
     - 0.400
     - 1.053
   * - xbias.xdq1
     - npn
     - 21.03
     - 0.815
     - 0.400
     - 0.415
   * - xbias.xdq2
     - npn
     - 21.03
     - 0.815
     - 0.400
     - 0.415
   * - xbias.xqq
     - npn
     - 312
     - 0.990
     - 0.400
     - 0.590
   * - xbias.xmqf
     - nmos
     - 309.8
     - 2.350
     - 0.408
     - 1.942
   * - xcore.xgm.xqta to xqth
     - npn
     - 776.6
     - 1.284
     - 0.400
     - 0.884
   * - xcore.xquad.xqs1a to xqs1d
     - npn
     - 779.4
     - 1.297
     - 0.400
     - 0.897
   * - xcore.xquad.xqs2a to xqs2d
     - npn
     - 779.4
     - 1.297
     - 0.400
     - 0.897
   * - xcore.xload.xms1
     - nmos
     - 876.8
     - 1.544
     - 0.405
     - 1.139
   * - xcore.xload.xms2
     - nmos
     - 876.8
     - 1.544
     - 0.405
     - 1.139
   * - xlobuf.xq3
     - npn
     - 2481
     - 1.452
     - 0.400
     - 1.052
   * - xdet.xm1
     - nmos
     - 2.643e-11
     - 2.482
     - 0.079
     - 2.403

Loop stability
--------------

Loop gain is measured by benches/blocks/bias_loops.py (`make bias-loops`), which breaks each loop at a reference base with 1 MH in series and drives it through 1 F. The block bench (benches/blocks/bias.sp) loads the bias with the core's sinks and is run with the models of each locked corner at its supply and temperature.

.. list-table::
   :header-rows: 1

   * - Loop
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - PTAT core, DC loop gain (positive)
     - 0.348
     - 0.348
     - 0.350
     - 0.347
   * - Vbe/R cell, phase margin (deg)
     - 79.9
     - 80.3
     - 80.6
     - 79.2
   * - PTAT reference, phase margin (deg)
     - 89.5
     - 89.6
     - 89.6
     - 89.5
   * - zero-TC reference, phase margin (deg)
     - 89.3
     - 89.3
     - 89.4
     - 89.3

The reference loops cross unity between 119 and 211 MHz, lowest at ss_hot and highest at ff_cold. Below about 1 MHz the HBT self-heating turns the phase of the broken loop round in some runs, so the margin is read from the absolute phase at the crossing. The core loop gain never rises above its DC value.

Known limits
------------

- vb_quad follows VCC - 2.17 V + Vbe only roughly, because its two diodes run at 16 to 32 uA and the drop is the zero-TC current in an rppd. VCC - vb_quad runs from 1.23 V (ss_cold) to 1.52 V (ss_hot) in the table above.
- The zero-TC reference runs at half the sink unit's current, which leaves the quad current 2.46 to 3.12 mA per side over the four corners (table above).
