* Transmission-gate sampling switch, stages 2-6
* A: previous OTA output; B: Cs bottom plates (2 cu). s scales with cu (1 at 0.2 pF).
.subckt tgswitch VDD VSS PH PHB A B s=1
* near mid-rail both halves are weak at 1.14 V, ss, -40 C; with the pMOS well on B
* (no body effect) the pair is at most 1.9 kohm at 0.55 V there (s=1), so
* tau <= 0.85 ns into 0.43 pF; the well at VDD gave 10.8 kohm at 0.6 V
XMN A PH B VSS sg13_lv_nmos w={8u*s} l=0.13u ng=4 ad={1.36p*s} as={2.04p*s} pd=1.36u ps={0.68u+5.36u*s}
XMP A PHB B B sg13_lv_pmos w={16u*s} l=0.13u ng=4 ad={2.72p*s} as={4.08p*s} pd=1.36u ps={0.68u+9.36u*s}
* n-well of XMP on B: well-to-substrate junction and its wire
XCW B VSS cparasitic c={6f*s}
.ends tgswitch
