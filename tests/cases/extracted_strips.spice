* a resistor drawn as three strips, a port joint, a strip of another width and wiring
.subckt strips A B C D SUB
X0 A n1 SUB rppd l=40u w=0.5u b=0
X1 n2 n1 SUB rppd l=40u w=0.5u b=0
X2 n2 B SUB rppd l=20u w=0.5u b=0
X3 B C SUB rppd l=40u w=0.5u b=0
X4 C n3 SUB rppd l=40u w=1u b=0
X5 n3 D SUB rppd l=40u w=0.5u b=0
C0 SUB n1 4e-16
C1 n1 C 2e-16
C2 n1 n2 1e-16
.ends strips
* couplings around a grounded block
.subckt coupled A B VSS
C0 A B 0.05f
C1 A B 0.2f
C2 A B 0.3f
C3 A VSS 1f
C4 B VSS 0.02f
.ends coupled
