* Hand-made cells for the stage finder: path choice and refusals

* Y = !A with B = 1: Y falls through NSINGLE alone or through NTOP and NBOTTOM in series
.subckt SHORT_FIRST VSS VDD A B Y
NSINGLE Y A VSS VSS nmos_rvt L=2e-08 nfin=1
NTOP Y A n1 VSS nmos_rvt L=2e-08 nfin=2
NBOTTOM n1 B VSS VSS nmos_rvt L=2e-08 nfin=2
NPULL Y A VDD VDD pmos_rvt L=2e-08 nfin=1
.ends

* The same cell with the series pair first
.subckt SHORT_LAST VSS VDD A B Y
NTOP Y A n1 VSS nmos_rvt L=2e-08 nfin=2
NBOTTOM n1 B VSS VSS nmos_rvt L=2e-08 nfin=2
NSINGLE Y A VSS VSS nmos_rvt L=2e-08 nfin=1
NPULL Y A VDD VDD pmos_rvt L=2e-08 nfin=1
.ends

* Y = !(A * B + C * A): with B = C = 1 Y falls through two pairs of equal length
.subckt TIE_AB VSS VDD A B C Y
NA1 Y A n1 VSS nmos_rvt L=2e-08 nfin=1
NB n1 B VSS VSS nmos_rvt L=2e-08 nfin=1
NC Y C n2 VSS nmos_rvt L=2e-08 nfin=1
NA2 n2 A VSS VSS nmos_rvt L=2e-08 nfin=1
NPA Y A VDD VDD pmos_rvt L=2e-08 nfin=1
NPB Y B n3 VDD pmos_rvt L=2e-08 nfin=1
NPC n3 C VDD VDD pmos_rvt L=2e-08 nfin=1
.ends

* The same cell with the C, A pair first
.subckt TIE_CA VSS VDD A B C Y
NC Y C n2 VSS nmos_rvt L=2e-08 nfin=1
NA2 n2 A VSS VSS nmos_rvt L=2e-08 nfin=1
NA1 Y A n1 VSS nmos_rvt L=2e-08 nfin=1
NB n1 B VSS VSS nmos_rvt L=2e-08 nfin=1
NPA Y A VDD VDD pmos_rvt L=2e-08 nfin=1
NPB Y B n3 VDD pmos_rvt L=2e-08 nfin=1
NPC n3 C VDD VDD pmos_rvt L=2e-08 nfin=1
.ends

* With A = 1 the always-on PMOS fights the NMOS
.subckt FIGHT VSS VDD A Y
NDOWN Y A VSS VSS nmos_rvt L=2e-08 nfin=1
NPUP Y VSS VDD VDD pmos_rvt L=2e-08 nfin=1
.ends

* With A = 0 nothing drives Y
.subckt OPEN VSS VDD A Y
NDOWN Y A VSS VSS nmos_rvt L=2e-08 nfin=1
.ends

* Y follows A through an NMOS from VDD and a PMOS to VSS
.subckt FOLLOWER VSS VDD A Y
NUP VDD A Y VSS nmos_rvt L=2e-08 nfin=1
NPDOWN Y A VSS VDD pmos_rvt L=2e-08 nfin=1
.ends

* Y = !(A * X) with X = A through two inverters, so when A rises the stack's X device turns on
* two stages after its A device
.subckt LATE VSS VDD A Y
NI1 n1 A VSS VSS nmos_rvt L=2e-08 nfin=1
NPI1 n1 A VDD VDD pmos_rvt L=2e-08 nfin=1
NI2 x n1 VSS VSS nmos_rvt L=2e-08 nfin=1
NPI2 x n1 VDD VDD pmos_rvt L=2e-08 nfin=1
NA Y A n2 VSS nmos_rvt L=2e-08 nfin=1
NX n2 x VSS VSS nmos_rvt L=2e-08 nfin=1
NPA Y A VDD VDD pmos_rvt L=2e-08 nfin=1
NPX Y x VDD VDD pmos_rvt L=2e-08 nfin=1
.ends
