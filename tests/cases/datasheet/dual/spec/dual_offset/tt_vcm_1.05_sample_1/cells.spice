* The cells of bench dual_offset
* zt_preamp, extracted by Magic
.subckt zt_preamp VDD VSS GP GN VBN O2P O2N TAIL
.ends
* zt_ocen
.subckt zt_ocen VDD VSS PDB RDY VOK OUT TAIL OCOUT WOKE
.ends
