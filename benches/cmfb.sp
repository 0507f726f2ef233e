cmfb: stage-1 output common mode 2 us after power-up, full-scale input, 20 MS/s
* VDD, clock swing, references and input ramp from 0 in 1 us; the bias cell, its common-mode
* references and the clock generator start with them. Stage 1 converts +0.39 V (d = +1)
* into stage 2's sampling network, and a k = 1/4 stage converts +0.39 V beside it; each
* output common mode is read against VCMO at the end of the amplify phase.

Vdd VDD 0 PWL(0 0 1u {vdd})
Vspeed SPEED 0 PWL(0 0 1u {vdd})
Vfen FEN 0 0

* clock: 20 MHz, 0.2 ns edges, swing following VDD, 50 ohm
Vclk clks 0 PWL(0n {0*vdd} 24.8n {0.0248*vdd} 25n 0 49.8n 0 50n {0.05*vdd} 74.8n {0.0748*vdd} 75n 0 99.8n 0 100n {0.1*vdd} 124.8n {0.1248*vdd} 125n 0 149.8n 0 150n {0.15*vdd} 174.8n {0.1748*vdd} 175n 0 199.8n 0 200n {0.2*vdd} 224.8n {0.2248*vdd} 225n 0 249.8n 0 250n {0.25*vdd} 274.8n {0.2748*vdd} 275n 0 299.8n 0 300n {0.3*vdd} 324.8n {0.3248*vdd} 325n 0 349.8n 0 350n {0.35*vdd} 374.8n {0.3748*vdd} 375n 0 399.8n 0 400n {0.4*vdd} 424.8n {0.4248*vdd} 425n 0 449.8n 0 450n {0.45*vdd} 474.8n {0.4748*vdd} 475n 0 499.8n 0 500n {0.5*vdd} 524.8n {0.5248*vdd} 525n 0 549.8n 0 550n {0.55*vdd} 574.8n {0.5748*vdd} 575n 0 599.8n 0 600n {0.6*vdd} 624.8n {0.6248*vdd} 625n 0 649.8n 0 650n {0.65*vdd} 674.8n {0.6748*vdd} 675n 0 699.8n 0 700n {0.7*vdd} 724.8n {0.7248*vdd} 725n 0 749.8n 0 750n {0.75*vdd} 774.8n {0.7748*vdd} 775n 0 799.8n 0 800n {0.8*vdd} 824.8n {0.8248*vdd} 825n 0 849.8n 0 850n {0.85*vdd} 874.8n {0.8748*vdd} 875n 0 899.8n 0 900n {0.9*vdd} 924.8n {0.9248*vdd} 925n 0 949.8n 0 950n {0.95*vdd} 974.8n {0.9748*vdd} 975n 0 999.8n 0 1000n {1*vdd} 1024.8n {1*vdd} 1025n 0 1049.8n 0 1050n {1*vdd} 1074.8n {1*vdd} 1075n 0 1099.8n 0 1100n {1*vdd} 1124.8n {1*vdd} 1125n 0 1149.8n 0 1150n {1*vdd} 1174.8n {1*vdd} 1175n 0 1199.8n 0 1200n {1*vdd} 1224.8n {1*vdd} 1225n 0 1249.8n 0 1250n {1*vdd} 1274.8n {1*vdd} 1275n 0 1299.8n 0 1300n {1*vdd} 1324.8n {1*vdd} 1325n 0 1349.8n 0 1350n {1*vdd} 1374.8n {1*vdd} 1375n 0 1399.8n 0 1400n {1*vdd} 1424.8n {1*vdd} 1425n 0 1449.8n 0 1450n {1*vdd} 1474.8n {1*vdd} 1475n 0 1499.8n 0 1500n {1*vdd} 1524.8n {1*vdd} 1525n 0 1549.8n 0 1550n {1*vdd} 1574.8n {1*vdd} 1575n 0 1599.8n 0 1600n {1*vdd} 1624.8n {1*vdd} 1625n 0 1649.8n 0 1650n {1*vdd} 1674.8n {1*vdd} 1675n 0 1699.8n 0 1700n {1*vdd} 1724.8n {1*vdd} 1725n 0 1749.8n 0 1750n {1*vdd} 1774.8n {1*vdd} 1775n 0 1799.8n 0 1800n {1*vdd} 1824.8n {1*vdd} 1825n 0 1849.8n 0 1850n {1*vdd} 1874.8n {1*vdd} 1875n 0 1899.8n 0 1900n {1*vdd} 1924.8n {1*vdd} 1925n 0 1949.8n 0 1950n {1*vdd} 1974.8n {1*vdd} 1975n 0 1999.8n 0 2000n {vdd})
Rclk clks CLK 50

* references through 50 ohm, on-chip decoupling as in the converter
Vrp vrp0 0 PWL(0 0 1u 0.8)
Rrp vrp0 VREFP 50
Vrn vrn0 0 PWL(0 0 1u 0.4)
Rrn vrn0 VREFN 50
XCREF1 VREFP VREFN cap_cmim w=92u l=92u
XCREF2 VREFP VREFN cap_cmim w=92u l=92u

* input +0.39 V differential around 0.6 V, 50 ohm per side
Vip vip 0 PWL(0 0 1u 0.795)
Vin vin 0 PWL(0 0 1u 0.405)
Rip vip INP 50
Rin vin INN 50

XBIAS VDD 0 SPEED VREFP VREFN VBP VBN VCMI VCMO bias
XCLK VDD 0 CLK P1 P1E P2 P2E P1B P2B P1R P2R clkgen
XS1 VDD 0 INP INN R1P R1N VREFP VREFN VCMI VCMO VBP VBN P1 P1E P1B P2 P1R FEN FEN H1 L1 stage1
* stage 2's sampling network as it wires it: transmission gates, Cs = 2 x 0.2 pF per side
* with the summing-node switch to VCMI, its sub-DAC step in P1, two comparators
XT2P VDD 0 P2 P2B R1P B2P tgswitch
XT2N VDD 0 P2 P2B R1N B2N tgswitch
XC2AP S2P B2P cap_cmim w=11.5u l=11.5u
XC2BP S2P B2P cap_cmim w=11.5u l=11.5u
XC2AN S2N B2N cap_cmim w=11.5u l=11.5u
XC2BN S2N B2N cap_cmim w=11.5u l=11.5u
XM2SP S2P P2E VCMI 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2SN S2N P2E VCMI 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2DP B2P P1B VREFP VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2DN B2N P1 VREFN 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCMPH2 VDD 0 R1P R1N VREFP VREFN P2 P2B P2E P1 H2 H2N H2RH H2RL comparator ratio=0.25
XCMPL2 VDD 0 R1N R1P VREFP VREFN P2 P2B P2E P1 L2 L2N L2RH L2RL comparator ratio=0.25
* stage 2's own summing-node feedback is not modelled: S2P/S2N float in P1
RS2P S2P VCMI 100Meg
RS2N S2N VCMI 100Meg

* a k = 1/4 stage on stage 1's phases with its own +0.39 V input and stage 4's sampling load
Vi3p vi3p 0 PWL(0 0 1u 0.795)
Vi3n vi3n 0 PWL(0 0 1u 0.405)
Ri3p vi3p I3P 50
Ri3n vi3n I3N 50
XS3 VDD 0 I3P I3N R3P R3N VREFP VREFN VCMI VCMO VBP VBN P1 P1E P1B P2 P1R FEN FEN H3 L3 stage cu=0.1p k=0.25

* wire loads as in the converter
XWR1P R1P 0 cparasitic c=20f
XWR1N R1N 0 cparasitic c=20f
XWB2P B2P 0 cparasitic c=8f
XWB2N B2N 0 cparasitic c=8f
XWR3P R3P 0 cparasitic c=0.35p
XWR3N R3N 0 cparasitic c=0.35p
XWVCMI VCMI 0 cparasitic c=50f
XWVCMO VCMO 0 cparasitic c=50f

.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage.spice

.save v(R1P) v(R1N) v(R3P) v(R3N) v(VCMO) v(VCMI) v(VDD) v(VREFP) v(VREFN)
* reltol 1e-3 and a 0.5 ns step limit: cm_err_mv 6.177 and cm_err_k4_mv 10.865 against 6.259
* and 10.975 with both halved and 6.264 and 10.961 at reltol 1e-4 (tt; doc/design-notes.md,
* "Sign-off run time")
.option reltol=1e-3
.control
tran 100p 2u 0 0.5n
let cm1 = (v(R1P)+v(R1N))/2 - v(VCMO)
let cm3 = (v(R3P)+v(R3N))/2 - v(VCMO)
* ends of amplify (CLK low)
let vmid = (v(VREFP)+v(VREFN))/2
meas tran cme find cm1 at=1999n
meas tran cme_1u5 find cm1 at=1499n
meas tran cme3 find cm3 at=1999n
meas tran vod find v(R1P) at=1999n
meas tran von find v(R1N) at=1999n
meas tran vcmo_end find v(VCMO) at=1999n
meas tran vmid_end find vmid at=1999n
meas tran vcmi_end find v(VCMI) at=1999n
meas tran vdd_end find v(VDD) at=1999n
let cm_err_mv = 1000*abs(cme)
let cm_mv = 1000*cme
let cm_1u5_mv = 1000*cme_1u5
let cm_k4_mv = 1000*cme3
let cm_err_k4_mv = 1000*abs(cme3)
let res_v = vod-von
let vcmo_err_mv = 1000*(vcmo_end - vmid_end)
let vcmi_err_mv = 1000*(vcmi_end - vdd_end/4)
echo "cm_err_mv = $&cm_err_mv"
echo "cm_mv = $&cm_mv"
echo "cm_1u5_mv = $&cm_1u5_mv"
echo "cm_k4_mv = $&cm_k4_mv"
echo "cm_err_k4_mv = $&cm_err_k4_mv"
echo "residue_v = $&res_v"
echo "vcmo_err_mv = $&vcmo_err_mv"
echo "vcmi_err_mv = $&vcmi_err_mv"
.endc
.end
