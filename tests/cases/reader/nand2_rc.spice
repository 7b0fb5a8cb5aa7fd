* nand2 with its nets in pieces that wire resistors join, named as Magic names them in an RC extraction
.subckt nand2 A B Y VDD VSS
X0 n1__a_205_200t0 B__label1xt0 VSS__label4xt1 VSS__label4xt0 sg13_hv_nmos ad=0.1p w=0.8u l=0.45u
X1 VDD__label3xt0 B__label1xt1 Y__label2xt1 VDD__label3xt0 sg13_hv_pmos ad=0.544p w=1.6u l=0.4u
X2 Y__label2xt0 A__label0xt0 n1 VSS__label4xt0 sg13_hv_nmos ad=0.272p w=0.8u l=0.45u
X3 Y__label2xt1 A__label0xt1 VDD__label3xt1 VDD__label3xt0 sg13_hv_pmos ad=0.304p w=1.6u l=0.4u
Rw0 Y Y__label2xt0 17.9452
Rw1 Y Y__label2xt1 14.8033
Rw2 B__label1xn0 B__label1xt1 16.1292
Rw3 B__label1xn0 B__label1xt0 15.0215
Rw4 B B__label1xn0 9.14664
Rw5 A__label0xn0 A__label0xt1 16.1423
Rw6 A__label0xn0 A__label0xt0 15.0424
Rw7 A A__label0xn0 9.00244
Rw8 VDD VDD__label3xt0 2.1255
Rw9 VDD__label3xt0 VDD__label3xt1 388.822
Rw10 VSS__label4xt0 VSS__label4xt1 3115.3
Rw11 VSS VSS__label4xt1 0.0399803
Rw12 n1 n1__a_205_200t0 3.2
Cw0 A__label0xn0 B__label1xn0 5.9425e-17
Cw1 Y__label2xt0 n1 4.45e-19
.ends nand2
