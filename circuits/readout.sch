v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {bias.sym} 0 400 0 0 {name=xbias}
C {lab_pin.sym} -80 420 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 440 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 460 0 0 {name=l3 sig_type=std_logic lab=iref}
C {lab_pin.sym} -80 480 0 0 {name=l4 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 80 420 2 0 {name=l5 sig_type=std_logic lab=ib_csa}
C {lab_pin.sym} 80 440 2 0 {name=l6 sig_type=std_logic lab=ib_hpf}
C {lab_pin.sym} 80 460 2 0 {name=l7 sig_type=std_logic lab=ib_int}
C {lab_pin.sym} 80 480 2 0 {name=l8 sig_type=std_logic lab=ib_cmp}
C {lab_pin.sym} 80 500 2 0 {name=l9 sig_type=std_logic lab=nb_csa}
C {lab_pin.sym} 80 520 2 0 {name=l10 sig_type=std_logic lab=nb_hpf}
C {lab_pin.sym} 80 540 2 0 {name=l11 sig_type=std_logic lab=nb_int}
C {lab_pin.sym} 80 560 2 0 {name=l12 sig_type=std_logic lab=nb_cmp}
C {lab_pin.sym} 80 580 2 0 {name=l50 sig_type=std_logic lab=rst}
C {csa.sym} 0 0 0 0 {name=xcsa}
C {lab_pin.sym} 80 100 2 0 {name=l49 sig_type=std_logic lab=rst}
C {lab_pin.sym} -80 20 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 40 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 60 0 0 {name=l15 sig_type=std_logic lab=inp}
C {lab_pin.sym} -80 80 0 0 {name=l16 sig_type=std_logic lab=inn}
C {lab_pin.sym} 80 20 2 0 {name=l17 sig_type=std_logic lab=qp}
C {lab_pin.sym} 80 40 2 0 {name=l18 sig_type=std_logic lab=qn}
C {lab_pin.sym} 80 60 2 0 {name=l47 sig_type=std_logic lab=qp}
C {lab_pin.sym} 80 80 2 0 {name=l48 sig_type=std_logic lab=qn}
C {lab_pin.sym} -80 100 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -80 120 0 0 {name=l20 sig_type=std_logic lab=ib_csa}
C {lab_pin.sym} -80 140 0 0 {name=l21 sig_type=std_logic lab=nb_csa}
C {hpf.sym} 400 0 0 0 {name=xhpf}
C {lab_pin.sym} 320 20 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 40 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 60 0 0 {name=l24 sig_type=std_logic lab=qp}
C {lab_pin.sym} 320 80 0 0 {name=l25 sig_type=std_logic lab=qn}
C {lab_pin.sym} 480 20 2 0 {name=l26 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 480 40 2 0 {name=l27 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 320 100 0 0 {name=l28 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 120 0 0 {name=l29 sig_type=std_logic lab=ib_hpf}
C {lab_pin.sym} 320 140 0 0 {name=l30 sig_type=std_logic lab=nb_hpf}
C {integ.sym} 800 0 0 0 {name=xinteg}
C {lab_pin.sym} 720 20 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 40 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 60 0 0 {name=l33 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 720 80 0 0 {name=l34 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 880 20 2 0 {name=l35 sig_type=std_logic lab=sinp}
C {lab_pin.sym} 880 40 2 0 {name=l36 sig_type=std_logic lab=sinn}
C {lab_pin.sym} 720 100 0 0 {name=l37 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 720 120 0 0 {name=l38 sig_type=std_logic lab=ib_int}
C {lab_pin.sym} 720 140 0 0 {name=l39 sig_type=std_logic lab=nb_int}
C {comp.sym} 1200 0 0 0 {name=xcomp}
C {lab_pin.sym} 1120 20 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 40 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 60 0 0 {name=l42 sig_type=std_logic lab=sinp}
C {lab_pin.sym} 1120 80 0 0 {name=l43 sig_type=std_logic lab=sinn}
C {lab_pin.sym} 1280 20 2 0 {name=l44 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1120 100 0 0 {name=l45 sig_type=std_logic lab=ib_cmp}
C {lab_pin.sym} 1120 120 0 0 {name=l46 sig_type=std_logic lab=nb_cmp}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=iref}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=inn}
C {opin.sym} -400 -100 0 0 {name=p6 lab=tapp}
C {opin.sym} -400 -80 0 0 {name=p7 lab=tapn}
C {opin.sym} -400 -60 0 0 {name=p8 lab=sinp}
C {opin.sym} -400 -40 0 0 {name=p9 lab=sinn}
C {opin.sym} -400 -20 0 0 {name=p10 lab=clk}
C {capa.sym} 300 -200 0 0 {name=cw1 m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 300 -230 0 0 {name=lw1 sig_type=std_logic lab=qp}
C {lab_pin.sym} 300 -170 0 0 {name=lw2 sig_type=std_logic lab=vss}
C {capa.sym} 400 -200 0 0 {name=cw2 m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 400 -230 0 0 {name=lw3 sig_type=std_logic lab=qn}
C {lab_pin.sym} 400 -170 0 0 {name=lw4 sig_type=std_logic lab=vss}
C {capa.sym} 500 -200 0 0 {name=cw3 m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 500 -230 0 0 {name=lw5 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 500 -170 0 0 {name=lw6 sig_type=std_logic lab=vss}
C {capa.sym} 600 -200 0 0 {name=cw4 m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 600 -230 0 0 {name=lw7 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 600 -170 0 0 {name=lw8 sig_type=std_logic lab=vss}
C {capa.sym} 700 -200 0 0 {name=cw5 m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 700 -230 0 0 {name=lw9 sig_type=std_logic lab=sinp}
C {lab_pin.sym} 700 -170 0 0 {name=lw10 sig_type=std_logic lab=vss}
C {capa.sym} 800 -200 0 0 {name=cw6 m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 800 -230 0 0 {name=lw11 sig_type=std_logic lab=sinn}
C {lab_pin.sym} 800 -170 0 0 {name=lw12 sig_type=std_logic lab=vss}
C {capa.sym} 900 -200 0 0 {name=cw7 m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 900 -230 0 0 {name=lw13 sig_type=std_logic lab=rst}
C {lab_pin.sym} 900 -170 0 0 {name=lw14 sig_type=std_logic lab=vss}
T {estimated wire loads, 10 fF a net between blocks; dropped once the top level is drawn} 300 -280 0 0 0.3 0.3 {}
