* Transmission-gate sampling switch
.subckt tgswitch VDD VSS PH PHB A B
* both halves are weak near 0.6 V: about 1.8 kohm there at tt, so a
* 0.6 pF load settles to 0.1% well inside 24 ns at ss
XMN A PH B VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=1.36p ps=5.36u pd=9.36u
XMP A PHB B VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.02p ad=2.04p ps=7.36u pd=13.36u
.ends tgswitch
