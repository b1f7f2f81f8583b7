v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
T {==============================} -60 -290 0 0 0.2 0.2 {}
T {inject.sym    charge injection step driver} -60 -275 0 0 0.2 0.2 {}
P 4 5 -60 -240 60 -240 60 0 -60 0 -60 -240 {}
B 5 -62.5 -232.5 -57.5 -227.5 {name=TEST_EN dir=in}
T {TEST_EN} -50 -236 0 0 0.15 0.15 {}
B 5 -62.5 -202.5 -57.5 -197.5 {name=STROBE dir=in}
T {STROBE} -50 -206 0 0 0.15 0.15 {}
B 5 -62.5 -172.5 -57.5 -167.5 {name=INJ_HI dir=in}
T {INJ_HI} -50 -176 0 0 0.15 0.15 {}
B 5 -62.5 -142.5 -57.5 -137.5 {name=INJ_LO dir=in}
T {INJ_LO} -50 -146 0 0 0.15 0.15 {}
B 5 -62.5 -112.5 -57.5 -107.5 {name=IN dir=inout}
T {IN} -50 -116 0 0 0.15 0.15 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=VDD dir=inout}
T {VDD} -50 -86 0 0 0.15 0.15 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=VSS dir=inout}
T {VSS} -50 -56 0 0 0.15 0.15 {}
