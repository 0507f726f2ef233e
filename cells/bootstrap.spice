* Bootstrapped input switch, on while P1 is high
.subckt bootstrap VDD VSS P1 P1B IN OUT

* main switch: about 150 ohm with VGS near VDD
XMS OUT G IN VSS sg13_lv_nmos w=10u l=0.13u ng=4 as=1.7p ad=1.7p ps=14.72u pd=14.72u

* boost capacitor, 0.5 pF against about 35 fF on G
XCB T BT cap_cmim w=18u l=18u

* off phase: CB charged to VDD, G held low
XMC1 T G VDD T sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC2 BT P1B VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MD1 keeps the boosted G off MD2's drain
XMD1 G VDD X VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2 X P1B VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZP Z P1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* on phase: CB between IN and G; Z follows BT so MT sees only VDD
XMT G Z T T sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMZN Z P1 BT VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI BT G IN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
XCP1 G VSS cparasitic c=5f
XCP2 T VSS cparasitic c=5f
XCP3 BT VSS cparasitic c=10f
.ends bootstrap
