* The cells of bench tran
* lpf_int1, extracted by the project
* lpf_int1
.subckt lpf_int1 VDD VSS
.ends lpf_int1
