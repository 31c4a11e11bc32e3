v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=tune}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=span_lo}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=span_hi}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=ib1}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=iq1}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=ibias1}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=idc1}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=ib2}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=iq2}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=ibias2}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=idc2}
C {iopin.sym} -400 -270 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p13 lab=vss}
T {REFERENCE} -60 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=M3 l="4u" w="8u" ng="1" m="tcleval($::wl(mirror_units))" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l2 lab=p3}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l3 lab=gp}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=M3c l="2u" w="8u" ng="1" m="tcleval($::wl(mirror_units))" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l5 lab=p3}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l6 lab=gn}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l7 lab=gp}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -380 0 0 {name=M1 l="2u" w="6u" ng="1" m="tcleval($::wl(tree_units))" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -410 0 0 {name=l9 lab=gn}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l11 lab=gn}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -600 0 0 {name=M4 l="4u" w="8u" ng="1" m="tcleval($::wl(mirror_units))" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l14 lab=p4}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l15 lab=gp}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -500 0 0 {name=M4c l="2u" w="8u" ng="1" m="tcleval($::wl(mirror_units))" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -530 0 0 {name=l17 lab=p4}
C {devices/lab_pin.sym} 220 -470 0 0 {name=l18 lab=gp}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l19 lab=gp}
C {devices/lab_pin.sym} 220 -500 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -380 0 0 {name=M2c l="2u" w="6u" ng="1" m="tcleval($::wl(tree_units))" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -410 0 0 {name=l21 lab=gp}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l22 lab=n2}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l23 lab=cn}
C {devices/lab_pin.sym} 220 -380 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -280 0 0 {name=M2 l="2u" w="6u" ng="1" m="tcleval([expr int($::wl(tree_units)*$::wl(ref_k))])" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -310 0 0 {name=l25 lab=n2}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l26 lab=sr}
C {devices/lab_pin.sym} 180 -280 0 0 {name=l27 lab=gn}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 220 -160 0 0 {name=R1 w="tcleval($::wl(ref_w)u)" l="tcleval($::wl(ref_l)u)" model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 -190 0 0 {name=l29 lab=sr}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l30 lab=vss}
T {CASCODE BIASES} 390 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -600 0 0 {name=Mcnf l="16u" w="8u" ng="1" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -630 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 470 -570 0 0 {name=l32 lab=cn}
C {devices/lab_pin.sym} 430 -600 0 0 {name=l33 lab=gp}
C {devices/lab_pin.sym} 470 -600 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -480 0 0 {name=Mcn1 l="8u" w="2u" ng="1" m="1" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -510 0 0 {name=l35 lab=cn}
C {devices/lab_pin.sym} 470 -450 0 0 {name=l36 lab=cnm}
C {devices/lab_pin.sym} 430 -480 0 0 {name=l37 lab=cn}
C {devices/lab_pin.sym} 470 -480 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -380 0 0 {name=Mcn2 l="8u" w="2u" ng="1" m="1" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -410 0 0 {name=l39 lab=cnm}
C {devices/lab_pin.sym} 470 -350 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 430 -380 0 0 {name=l41 lab=cnm}
C {devices/lab_pin.sym} 470 -380 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 -600 0 0 {name=Mcp1 l="4u" w="4u" ng="1" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -630 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 670 -570 0 0 {name=l44 lab=cpm}
C {devices/lab_pin.sym} 630 -600 0 0 {name=l45 lab=cpm}
C {devices/lab_pin.sym} 670 -600 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 -500 0 0 {name=Mcp2 l="4u" w="4u" ng="1" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -530 0 0 {name=l47 lab=cpm}
C {devices/lab_pin.sym} 670 -470 0 0 {name=l48 lab=cp}
C {devices/lab_pin.sym} 630 -500 0 0 {name=l49 lab=cp}
C {devices/lab_pin.sym} 670 -500 0 0 {name=l50 lab=cpm}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 -380 0 0 {name=Mcpf l="4u" w="6u" ng="1" m="1" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -410 0 0 {name=l51 lab=cp}
C {devices/lab_pin.sym} 670 -350 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 630 -380 0 0 {name=l53 lab=gn}
C {devices/lab_pin.sym} 670 -380 0 0 {name=l54 lab=vss}
T {START-UP} 840 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -600 0 0 {name=Ms11 l="50u" w="0.5u" ng="1" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l56 lab=s11}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l57 lab=sl1}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -500 0 0 {name=Ms12 l="50u" w="0.5u" ng="1" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 0 {name=l59 lab=s11}
C {devices/lab_pin.sym} 920 -470 0 0 {name=l60 lab=s12}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l61 lab=sl1}
C {devices/lab_pin.sym} 920 -500 0 0 {name=l62 lab=s11}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=Ms13 l="50u" w="0.5u" ng="1" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l63 lab=s12}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l64 lab=s13}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l65 lab=sl1}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l66 lab=s12}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=Ms14 l="50u" w="0.5u" ng="1" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l67 lab=s13}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l68 lab=sl1}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l69 lab=sl1}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l70 lab=s13}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -600 0 0 {name=Ms21 l="50u" w="0.5u" ng="1" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -630 0 0 {name=l71 lab=sl1}
C {devices/lab_pin.sym} 1080 -570 0 0 {name=l72 lab=s21}
C {devices/lab_pin.sym} 1040 -600 0 0 {name=l73 lab=sl2}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l74 lab=sl1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -500 0 0 {name=Ms22 l="50u" w="0.5u" ng="1" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -530 0 0 {name=l75 lab=s21}
C {devices/lab_pin.sym} 1080 -470 0 0 {name=l76 lab=s22}
C {devices/lab_pin.sym} 1040 -500 0 0 {name=l77 lab=sl2}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l78 lab=s21}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -400 0 0 {name=Ms23 l="50u" w="0.5u" ng="1" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -430 0 0 {name=l79 lab=s22}
C {devices/lab_pin.sym} 1080 -370 0 0 {name=l80 lab=s23}
C {devices/lab_pin.sym} 1040 -400 0 0 {name=l81 lab=sl2}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l82 lab=s22}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -300 0 0 {name=Ms24 l="50u" w="0.5u" ng="1" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -330 0 0 {name=l83 lab=s23}
C {devices/lab_pin.sym} 1080 -270 0 0 {name=l84 lab=sl2}
C {devices/lab_pin.sym} 1040 -300 0 0 {name=l85 lab=sl2}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l86 lab=s23}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -600 0 0 {name=Ms31 l="50u" w="0.5u" ng="1" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -630 0 0 {name=l87 lab=sl2}
C {devices/lab_pin.sym} 1240 -570 0 0 {name=l88 lab=s31}
C {devices/lab_pin.sym} 1200 -600 0 0 {name=l89 lab=sl3}
C {devices/lab_pin.sym} 1240 -600 0 0 {name=l90 lab=sl2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -500 0 0 {name=Ms32 l="50u" w="0.5u" ng="1" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -530 0 0 {name=l91 lab=s31}
C {devices/lab_pin.sym} 1240 -470 0 0 {name=l92 lab=s32}
C {devices/lab_pin.sym} 1200 -500 0 0 {name=l93 lab=sl3}
C {devices/lab_pin.sym} 1240 -500 0 0 {name=l94 lab=s31}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -400 0 0 {name=Ms33 l="50u" w="0.5u" ng="1" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -430 0 0 {name=l95 lab=s32}
C {devices/lab_pin.sym} 1240 -370 0 0 {name=l96 lab=s33}
C {devices/lab_pin.sym} 1200 -400 0 0 {name=l97 lab=sl3}
C {devices/lab_pin.sym} 1240 -400 0 0 {name=l98 lab=s32}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -300 0 0 {name=Ms34 l="50u" w="0.5u" ng="1" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -330 0 0 {name=l99 lab=s33}
C {devices/lab_pin.sym} 1240 -270 0 0 {name=l100 lab=sl3}
C {devices/lab_pin.sym} 1200 -300 0 0 {name=l101 lab=sl3}
C {devices/lab_pin.sym} 1240 -300 0 0 {name=l102 lab=s33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -600 0 0 {name=Ms41 l="50u" w="0.5u" ng="1" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 -630 0 0 {name=l103 lab=sl3}
C {devices/lab_pin.sym} 1400 -570 0 0 {name=l104 lab=s41}
C {devices/lab_pin.sym} 1360 -600 0 0 {name=l105 lab=start}
C {devices/lab_pin.sym} 1400 -600 0 0 {name=l106 lab=sl3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -500 0 0 {name=Ms42 l="50u" w="0.5u" ng="1" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 -530 0 0 {name=l107 lab=s41}
C {devices/lab_pin.sym} 1400 -470 0 0 {name=l108 lab=s42}
C {devices/lab_pin.sym} 1360 -500 0 0 {name=l109 lab=start}
C {devices/lab_pin.sym} 1400 -500 0 0 {name=l110 lab=s41}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -400 0 0 {name=Ms43 l="50u" w="0.5u" ng="1" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 -430 0 0 {name=l111 lab=s42}
C {devices/lab_pin.sym} 1400 -370 0 0 {name=l112 lab=s43}
C {devices/lab_pin.sym} 1360 -400 0 0 {name=l113 lab=start}
C {devices/lab_pin.sym} 1400 -400 0 0 {name=l114 lab=s42}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -300 0 0 {name=Ms44 l="50u" w="0.5u" ng="1" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 -330 0 0 {name=l115 lab=s43}
C {devices/lab_pin.sym} 1400 -270 0 0 {name=l116 lab=start}
C {devices/lab_pin.sym} 1360 -300 0 0 {name=l117 lab=start}
C {devices/lab_pin.sym} 1400 -300 0 0 {name=l118 lab=s43}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -180 0 0 {name=Msd l="2u" w="6u" ng="1" m="1" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -210 0 0 {name=l119 lab=start}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} 880 -180 0 0 {name=l121 lab=gn}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 -180 0 0 {name=Msi l="2u" w="2u" ng="1" m="1" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -210 0 0 {name=l123 lab=gp}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l124 lab=gn}
C {devices/lab_pin.sym} 1040 -180 0 0 {name=l125 lab=start}
C {devices/lab_pin.sym} 1080 -180 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 -180 0 0 {name=Msj l="2u" w="2u" ng="1" m="1" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -210 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1240 -150 0 0 {name=l128 lab=cn}
C {devices/lab_pin.sym} 1200 -180 0 0 {name=l129 lab=start}
C {devices/lab_pin.sym} 1240 -180 0 0 {name=l130 lab=vss}
T {SPAN} -60 -20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=Da1 l="3.5u" w="28u" ng="1" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 20 130 0 0 {name=l132 lab=a}
C {devices/lab_pin.sym} -20 100 0 0 {name=l133 lab=a}
C {devices/lab_pin.sym} 20 100 0 0 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=Da2 l="3.5u" w="28u" ng="1" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l135 lab=a}
C {devices/lab_pin.sym} 20 230 0 0 {name=l136 lab=span_lo}
C {devices/lab_pin.sym} -20 200 0 0 {name=l137 lab=span_lo}
C {devices/lab_pin.sym} 20 200 0 0 {name=l138 lab=a}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=Db1 l="3.5u" w="28u" ng="1" m="tcleval($::wl(span_upper))" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 220 130 0 0 {name=l140 lab=b}
C {devices/lab_pin.sym} 180 100 0 0 {name=l141 lab=b}
C {devices/lab_pin.sym} 220 100 0 0 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=Db2 l="3.5u" w="28u" ng="1" m="tcleval($::wl(span_lower))" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l143 lab=b}
C {devices/lab_pin.sym} 220 230 0 0 {name=l144 lab=span_hi}
C {devices/lab_pin.sym} 180 200 0 0 {name=l145 lab=span_hi}
C {devices/lab_pin.sym} 220 200 0 0 {name=l146 lab=b}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=Dc1 l="3.5u" w="28u" ng="1" m="tcleval($::wl(tap_upper))" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 420 130 0 0 {name=l148 lab=c}
C {devices/lab_pin.sym} 380 100 0 0 {name=l149 lab=c}
C {devices/lab_pin.sym} 420 100 0 0 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=Dc2 l="3.5u" w="28u" ng="1" m="tcleval($::wl(tap_lower))" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l151 lab=c}
C {devices/lab_pin.sym} 420 230 0 0 {name=l152 lab=tap}
C {devices/lab_pin.sym} 380 200 0 0 {name=l153 lab=tap}
C {devices/lab_pin.sym} 420 200 0 0 {name=l154 lab=c}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=Kac l="2u" w="6u" ng="1" m="tcleval([expr int($::wl(tree_units)/$::wl(span_div))])" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l155 lab=span_lo}
C {devices/lab_pin.sym} 20 350 0 0 {name=l156 lab=ka}
C {devices/lab_pin.sym} -20 320 0 0 {name=l157 lab=cn}
C {devices/lab_pin.sym} 20 320 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=Ka l="2u" w="6u" ng="1" m="tcleval([expr int($::wl(tree_units)/$::wl(span_div))])" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 0 {name=l159 lab=ka}
C {devices/lab_pin.sym} 20 450 0 0 {name=l160 lab=vss}
C {devices/lab_pin.sym} -20 420 0 0 {name=l161 lab=gn}
C {devices/lab_pin.sym} 20 420 0 0 {name=l162 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 320 0 0 {name=Kbc l="2u" w="6u" ng="1" m="tcleval([expr int($::wl(tree_units)/$::wl(span_div))])" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 0 {name=l163 lab=span_hi}
C {devices/lab_pin.sym} 220 350 0 0 {name=l164 lab=kb}
C {devices/lab_pin.sym} 180 320 0 0 {name=l165 lab=cn}
C {devices/lab_pin.sym} 220 320 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 420 0 0 {name=Kb l="2u" w="6u" ng="1" m="tcleval([expr int($::wl(tree_units)/$::wl(span_div))])" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 390 0 0 {name=l167 lab=kb}
C {devices/lab_pin.sym} 220 450 0 0 {name=l168 lab=vss}
C {devices/lab_pin.sym} 180 420 0 0 {name=l169 lab=gn}
C {devices/lab_pin.sym} 220 420 0 0 {name=l170 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 320 0 0 {name=Kcc l="2u" w="6u" ng="1" m="tcleval([expr int($::wl(tree_units)/$::wl(span_div))])" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 0 {name=l171 lab=tap}
C {devices/lab_pin.sym} 420 350 0 0 {name=l172 lab=kc}
C {devices/lab_pin.sym} 380 320 0 0 {name=l173 lab=cn}
C {devices/lab_pin.sym} 420 320 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 420 0 0 {name=Kc l="2u" w="6u" ng="1" m="tcleval([expr int($::wl(tree_units)/$::wl(span_div))])" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 390 0 0 {name=l175 lab=kc}
C {devices/lab_pin.sym} 420 450 0 0 {name=l176 lab=vss}
C {devices/lab_pin.sym} 380 420 0 0 {name=l177 lab=gn}
C {devices/lab_pin.sym} 420 420 0 0 {name=l178 lab=vss}
T {TUNING SOURCE} 640 -20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 100 0 0 {name=Mt l="4u" w="8u" ng="1" m="tcleval([expr int($::wl(mirror_units)/$::wl(tail_div))])" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 720 130 0 0 {name=l180 lab=tm}
C {devices/lab_pin.sym} 680 100 0 0 {name=l181 lab=gp}
C {devices/lab_pin.sym} 720 100 0 0 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 200 0 0 {name=Mtc l="2u" w="8u" ng="1" m="tcleval([expr int($::wl(mirror_units)/$::wl(tail_div))])" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l183 lab=tm}
C {devices/lab_pin.sym} 720 230 0 0 {name=l184 lab=tail}
C {devices/lab_pin.sym} 680 200 0 0 {name=l185 lab=gp}
C {devices/lab_pin.sym} 720 200 0 0 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 320 0 0 {name=MA l="6u" w="24u" ng="2" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 290 0 0 {name=l187 lab=tail}
C {devices/lab_pin.sym} 920 350 0 0 {name=l188 lab=x}
C {devices/lab_pin.sym} 880 320 0 0 {name=l189 lab=tune}
C {devices/lab_pin.sym} 920 320 0 0 {name=l190 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 320 0 0 {name=MB l="6u" w="24u" ng="2" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l191 lab=tail}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l192 lab=master}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l193 lab=tap}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l194 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 320 0 0 {name=Mf l="4u" w="4u" ng="1" m="1" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 290 0 0 {name=l195 lab=tail}
C {devices/lab_pin.sym} 720 350 0 0 {name=l196 lab=vss}
C {devices/lab_pin.sym} 680 320 0 0 {name=l197 lab=x}
C {devices/lab_pin.sym} 720 320 0 0 {name=l198 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 460 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 430 0 0 {name=l199 lab=x}
C {devices/lab_pin.sym} 900 490 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=Mm1 l="2u" w="6u" ng="1" m="tcleval([expr int($::wl(tree_units)*8/$::wl(master_div))])" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l201 lab=x}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l202 lab=m1}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l203 lab=gn}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=Mm2 l="2u" w="6u" ng="1" m="tcleval([expr int($::wl(tree_units)*8/$::wl(master_div))])" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l205 lab=m1}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l206 lab=m2}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l207 lab=gn}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 300 0 0 {name=Mm3 l="2u" w="6u" ng="1" m="tcleval([expr int($::wl(tree_units)*8/$::wl(master_div))])" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l209 lab=m2}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l210 lab=m3}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l211 lab=gn}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 400 0 0 {name=Mm4 l="2u" w="6u" ng="1" m="tcleval([expr int($::wl(tree_units)*8/$::wl(master_div))])" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l213 lab=m3}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l214 lab=m4}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l215 lab=gn}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 100 0 0 {name=Mm5 l="2u" w="6u" ng="1" m="tcleval([expr int($::wl(tree_units)*8/$::wl(master_div))])" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 70 0 0 {name=l217 lab=m4}
C {devices/lab_pin.sym} 1480 130 0 0 {name=l218 lab=m5}
C {devices/lab_pin.sym} 1440 100 0 0 {name=l219 lab=gn}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 200 0 0 {name=Mm6 l="2u" w="6u" ng="1" m="tcleval([expr int($::wl(tree_units)*8/$::wl(master_div))])" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 170 0 0 {name=l221 lab=m5}
C {devices/lab_pin.sym} 1480 230 0 0 {name=l222 lab=m6}
C {devices/lab_pin.sym} 1440 200 0 0 {name=l223 lab=gn}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 300 0 0 {name=Mm7 l="2u" w="6u" ng="1" m="tcleval([expr int($::wl(tree_units)*8/$::wl(master_div))])" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 270 0 0 {name=l225 lab=m6}
C {devices/lab_pin.sym} 1480 330 0 0 {name=l226 lab=m7}
C {devices/lab_pin.sym} 1440 300 0 0 {name=l227 lab=gn}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 400 0 0 {name=Mm8 l="2u" w="6u" ng="1" m="tcleval([expr int($::wl(tree_units)*8/$::wl(master_div))])" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 370 0 0 {name=l229 lab=m7}
C {devices/lab_pin.sym} 1480 430 0 0 {name=l230 lab=vss}
C {devices/lab_pin.sym} 1440 400 0 0 {name=l231 lab=gn}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l232 lab=vss}
T {TUNED BANK} -60 580 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=T0 l="tcleval($::wl(nmirror_l)u)" w="tcleval([format %.5g [expr $::wl(nmirror_w)*$::wl(master_width)]]u)" ng="1" m="1" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l233 lab=master}
C {devices/lab_pin.sym} 20 730 0 0 {name=l234 lab=vss}
C {devices/lab_pin.sym} -20 700 0 0 {name=l235 lab=master}
C {devices/lab_pin.sym} 20 700 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=T1c l="4u" w="tcleval($::wl(nmirror_w)u)" ng="1" m="1" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l237 lab=bank}
C {devices/lab_pin.sym} 220 630 0 0 {name=l238 lab=t1}
C {devices/lab_pin.sym} 180 600 0 0 {name=l239 lab=cn}
C {devices/lab_pin.sym} 220 600 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 700 0 0 {name=T1 l="tcleval($::wl(nmirror_l)u)" w="tcleval($::wl(nmirror_w)u)" ng="1" m="1" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l241 lab=t1}
C {devices/lab_pin.sym} 220 730 0 0 {name=l242 lab=vss}
C {devices/lab_pin.sym} 180 700 0 0 {name=l243 lab=master}
C {devices/lab_pin.sym} 220 700 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=Tq1c l="4u" w="tcleval([format %.5g [expr $::wl(nmirror_w)*$::wl(iq1_width)]]u)" ng="1" m="1" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l245 lab=iq1}
C {devices/lab_pin.sym} 420 630 0 0 {name=l246 lab=tq1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l247 lab=cn}
C {devices/lab_pin.sym} 420 600 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 700 0 0 {name=Tq1 l="tcleval($::wl(nmirror_l)u)" w="tcleval([format %.5g [expr $::wl(nmirror_w)*$::wl(iq1_width)]]u)" ng="1" m="1" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l249 lab=tq1}
C {devices/lab_pin.sym} 420 730 0 0 {name=l250 lab=vss}
C {devices/lab_pin.sym} 380 700 0 0 {name=l251 lab=master}
C {devices/lab_pin.sym} 420 700 0 0 {name=l252 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=Tq2c l="4u" w="tcleval([format %.5g [expr $::wl(nmirror_w)*$::wl(iq2_width)]]u)" ng="1" m="1" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l253 lab=iq2}
C {devices/lab_pin.sym} 620 630 0 0 {name=l254 lab=tq2}
C {devices/lab_pin.sym} 580 600 0 0 {name=l255 lab=cn}
C {devices/lab_pin.sym} 620 600 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 700 0 0 {name=Tq2 l="tcleval($::wl(nmirror_l)u)" w="tcleval([format %.5g [expr $::wl(nmirror_w)*$::wl(iq2_width)]]u)" ng="1" m="1" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 0 {name=l257 lab=tq2}
C {devices/lab_pin.sym} 620 730 0 0 {name=l258 lab=vss}
C {devices/lab_pin.sym} 580 700 0 0 {name=l259 lab=master}
C {devices/lab_pin.sym} 620 700 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 950 0 0 {name=P0 l="tcleval($::wl(pmirror_l)u)" w="tcleval($::wl(pmirror_w)u)" ng="1" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 920 0 0 {name=l261 lab=vdd}
C {devices/lab_pin.sym} 20 980 0 0 {name=l262 lab=bank}
C {devices/lab_pin.sym} -20 950 0 0 {name=l263 lab=bank}
C {devices/lab_pin.sym} 20 950 0 0 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 950 0 0 {name=P1 l="tcleval($::wl(pmirror_l)u)" w="tcleval($::wl(pmirror_w)u)" ng="1" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 920 0 0 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 220 980 0 0 {name=l266 lab=pb1}
C {devices/lab_pin.sym} 180 950 0 0 {name=l267 lab=bank}
C {devices/lab_pin.sym} 220 950 0 0 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1050 0 0 {name=P1c l="4u" w="tcleval($::wl(pmirror_w)u)" ng="1" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1020 0 0 {name=l269 lab=pb1}
C {devices/lab_pin.sym} 220 1080 0 0 {name=l270 lab=ib1}
C {devices/lab_pin.sym} 180 1050 0 0 {name=l271 lab=cp}
C {devices/lab_pin.sym} 220 1050 0 0 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 950 0 0 {name=P2 l="tcleval($::wl(pmirror_l)u)" w="tcleval($::wl(pmirror_w)u)" ng="1" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 920 0 0 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 420 980 0 0 {name=l274 lab=pb2}
C {devices/lab_pin.sym} 380 950 0 0 {name=l275 lab=bank}
C {devices/lab_pin.sym} 420 950 0 0 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1050 0 0 {name=P2c l="4u" w="tcleval($::wl(pmirror_w)u)" ng="1" m="1" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1020 0 0 {name=l277 lab=pb2}
C {devices/lab_pin.sym} 420 1080 0 0 {name=l278 lab=ib2}
C {devices/lab_pin.sym} 380 1050 0 0 {name=l279 lab=cp}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l280 lab=vdd}
T {PIN BIASES} -60 1180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=V1 l="4u" w="tcleval([format %.5g [expr 8.0*$::wl(ibias1_units)/max(1,round($::wl(ibias1_units)))]]u)" ng="1" m="tcleval([expr max(1,round($::wl(ibias1_units)))])" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l329 lab=vdd}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l330 lab=v1}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l331 lab=gp}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=V1c l="2u" w="tcleval([format %.5g [expr 8.0*$::wl(ibias1_units)/max(1,round($::wl(ibias1_units)))]]u)" ng="1" m="tcleval([expr max(1,round($::wl(ibias1_units)))])" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l333 lab=v1}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l334 lab=ibias1}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l335 lab=gp}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l336 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1300 0 0 {name=V2 l="4u" w="tcleval([format %.5g [expr 8.0*$::wl(idc1_units)/max(1,round($::wl(idc1_units)))]]u)" ng="1" m="tcleval([expr max(1,round($::wl(idc1_units)))])" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l337 lab=vdd}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l338 lab=v2}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l339 lab=gp}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l340 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1400 0 0 {name=V2c l="2u" w="tcleval([format %.5g [expr 8.0*$::wl(idc1_units)/max(1,round($::wl(idc1_units)))]]u)" ng="1" m="tcleval([expr max(1,round($::wl(idc1_units)))])" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l341 lab=v2}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l342 lab=idc1}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l343 lab=gp}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l344 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1300 0 0 {name=V3 l="4u" w="tcleval([format %.5g [expr 8.0*$::wl(ibias2_units)/max(1,round($::wl(ibias2_units)))]]u)" ng="1" m="tcleval([expr max(1,round($::wl(ibias2_units)))])" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l345 lab=vdd}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l346 lab=v3}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l347 lab=gp}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1400 0 0 {name=V3c l="2u" w="tcleval([format %.5g [expr 8.0*$::wl(ibias2_units)/max(1,round($::wl(ibias2_units)))]]u)" ng="1" m="tcleval([expr max(1,round($::wl(ibias2_units)))])" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l349 lab=v3}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l350 lab=ibias2}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l351 lab=gp}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l352 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1300 0 0 {name=V4 l="4u" w="tcleval([format %.5g [expr 8.0*$::wl(idc2_units)/max(1,round($::wl(idc2_units)))]]u)" ng="1" m="tcleval([expr max(1,round($::wl(idc2_units)))])" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l353 lab=vdd}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l354 lab=v4}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l355 lab=gp}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l356 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1400 0 0 {name=V4c l="2u" w="tcleval([format %.5g [expr 8.0*$::wl(idc2_units)/max(1,round($::wl(idc2_units)))]]u)" ng="1" m="tcleval([expr max(1,round($::wl(idc2_units)))])" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l357 lab=v4}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l358 lab=idc2}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l359 lab=gp}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l360 lab=vdd}
