* three elements in a subcircuit, one with a continuation line
.subckt cell a b
R1 a m 1k
C1 m b 1f
+ m=1
R2 b 0 2k
.ends
X1 in out cell
X2 out 0 cell
