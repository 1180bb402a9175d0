* The cells of bench hyst
* zt_preamp, extracted by Magic
.subckt zt_preamp VDD VSS GP GN VBN O2P O2N
.ends
* zt_bias
.subckt zt_bias VDD VSS VBN
.ends
