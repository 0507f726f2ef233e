* Constant-gm bias, speed switch and common-mode references
.subckt bias VDD VSS SPEED VREFP VREFN VBP VBN VCMI VCMO

* beta-multiplier core, K = 4, about 2.5 uA a branch
XMP1 NA NB VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 NB NB VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN1 NA NA VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 NB NA NS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRS NS VSS VSS rppd w=0.5u l=73u
* rppd, about 38 kohm: sets the branch current

* start-up: NA low lets SU rise and pull the PMOS gates down
XMS1 SU VSS VDD VDD sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMS2 SU NA VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 NB SU VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output: one core copy always, three more with SPEED high; XMO2 is
* 5% over 3x because VBN sits lower at 2.5 uA and the unit copy gains Vds
XMO1 VBN NB VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMO2 NF NB VDD VDD sg13_lv_pmos w=12.6u l=1u as=4.28p ad=4.28p ps=25.88u pd=25.88u
XMSW VBN SPEED NF VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* reference devices the OTA mirrors copy
XMBN VBN VBN VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMMN VBP VBN VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBP VBP VBP VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCBN VBN VSS cap_cmim w=20u l=20u
XCBP VBP VDD cap_cmim w=20u l=20u

* VCMI = VDD/4 from four 3 kohm rppd (0.12 mW at 1.2 V); the MDACs draw about a
* microampere through their switched capacitors, and the chain's 2.25 kohm keeps that shift
* under 10 mV (a 25 kohm chain moved it 45-70 mV)
XR1 VDD T3 VSS rppd w=1u l=11.5u
XR2 T3 T2 VSS rppd w=1u l=11.5u
XR3 T2 VCMI VSS rppd w=1u l=11.5u
XR4 VCMI VSS VSS rppd w=1u l=11.5u
XCMI VCMI VSS cap_cmim w=50u l=50u

* VCMO at the references' midpoint, where the sub-DAC holds the plates' common mode. 20 kohm
* a side: the 10 uA lowers the on-chip Vref by 0.25% through the 50 ohm sources, and the
* MDACs' load moves VCMO by about a millivolt. Decoupled to both references rather than to
* VSS, so it follows their midpoint at once and sheds each phase's charge into them
XR5 VREFP VCMO VSS rppd w=1u l=77u
XR6 VCMO VREFN VSS rppd w=1u l=77u
XCMO1 VREFP VCMO cap_cmim w=70u l=70u
XCMO2 VCMO VREFN cap_cmim w=70u l=70u

* wire loads
XCP1 NA VSS cparasitic c=3f
XCP2 NB VSS cparasitic c=5f
XCP3 SU VSS cparasitic c=2f
.ends bias
