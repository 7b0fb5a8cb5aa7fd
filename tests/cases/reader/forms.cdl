* inverter pair written in the looser CDL forms
*.PININFO A:I Y:O VDD:B VSS:B
.PARAM

.subckt inv_forms A Y / VDD VSS
MN1 Y A VSS VSS sg13_hv_nmos w=600.0n l=0.45u $ lower-case parameters in nanometres
MN2 Y A
+ VSS VSS sg13_hv_nmos
+ W = 0.8e-6 L = 450n
MP1 Y A VDD VDD / sg13_hv_pmos W=1.6u L=0.4um nf=1 ng=1 ad=0.3p as=0.3p
.ends inv_forms
