v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -100 0 -60 {lab=net_a}
N 0 60 0 100 {lab=net_b}
N -80 0 -40 0 {lab=net_sub}
C {carts_rzt.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -100 0 0 {name=p1 lab=net_a}
C {lab_pin.sym} 0 100 0 0 {name=p2 lab=net_b}
C {lab_pin.sym} -80 0 0 0 {name=p3 lab=net_sub}
