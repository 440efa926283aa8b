v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=pmos
format="@name @pinlist @model nfin=@nfin l=@l asej=\{1.46e-15*@nfin \} adej=\{1.46e-15*@nfin \} psej=\{1.08e-7*@nfin \} pdej=\{1.08e-7*@nfin \} delvtrand=\{mismatch*agauss(0,vt_sigma,1)\}"
template="name=N1 model=pmos_rvt nfin=2 l=20n"}
V {}
S {}
E {}
L 4 5 -30 5 30 {}
L 4 5 -20 20 -20 {}
L 4 20 -30 20 -20 {}
L 4 5 20 20 20 {}
L 4 20 20 20 30 {}
L 4 -5 -15 -5 15 {}
L 4 -20 0 -10 0 {}
L 4 5 0 20 0 {}
L 4 10 -25 15 -20 {}
L 4 10 -15 15 -20 {}
A 4 -7.5 0 2.5 0 360 {}
B 5 17.5 27.5 22.5 32.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 -32.5 22.5 -27.5 {name=S dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=in}
T {@name} 25 -20 0 0 0.2 0.2 {}
T {@model @nfin\\/@l} 25 7.5 0 0 0.15 0.15 {}
