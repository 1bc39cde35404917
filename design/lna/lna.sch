v {xschem version=3.4.7 file_version=1.2
* Written by SASHA, sasha/bin/sasha size, from spec/lna.spec. Do not edit.
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -600 -760 0 0 0.5 0.5 {}
C {ipin.sym} -520 -680 0 0 {name=p_RFIN lab=RFIN}
C {opin.sym} -520 -640 0 0 {name=p_RFOUT lab=RFOUT}
C {iopin.sym} -520 -600 0 0 {name=p_VCC lab=VCC}
C {iopin.sym} -520 -560 0 0 {name=p_GNDE lab=GNDE}
C {iopin.sym} -520 -520 0 0 {name=p_GND lab=GND}
C {ipin.sym} -520 -480 0 0 {name=p_IREF lab=IREF}
T {Output tank} -200 -760 0 0 0.5 0.5 {}
C {sg13g2_pr/inductor.sym} -120 -600 0 0 {name=Ld device=inductor2 w=12e-6 s=2.1e-6 d=220e-6 nr_r=4 m=1 spiceprefix=X}
N -120 -630 -120 -650 {lab=VCC}
C {lab_pin.sym} -120 -650 1 0 {name=l1 sig_type=std_logic lab=VCC}
N -120 -570 -120 -550 {lab=tank}
C {lab_pin.sym} -120 -550 3 0 {name=l2 sig_type=std_logic lab=tank}
N -90 -570 -90 -550 {lab=GND}
C {lab_pin.sym} -90 -550 3 0 {name=l3 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 80 -600 0 0 {name=Cd model=cap_cmim w=2.4e-6 l=2.4e-6 m=1 spiceprefix=X}
N 80 -630 80 -650 {lab=tank}
C {lab_pin.sym} 80 -650 1 0 {name=l4 sig_type=std_logic lab=tank}
N 80 -570 80 -550 {lab=GND}
C {lab_pin.sym} 80 -550 3 0 {name=l5 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 280 -600 0 0 {name=Cout model=cap_cmim w=15.84e-6 l=15.84e-6 m=1 spiceprefix=X}
N 280 -630 280 -650 {lab=tank}
C {lab_pin.sym} 280 -650 1 0 {name=l6 sig_type=std_logic lab=tank}
N 280 -570 280 -550 {lab=RFOUT}
C {lab_pin.sym} 280 -550 3 0 {name=l7 sig_type=std_logic lab=RFOUT}
C {sg13g2_pr/rppd.sym} 400 -600 0 0 {name=Rout model=rppd w=0.5e-6 l=1.69e-6 b=0 m=1 body=GND spiceprefix=X}
N 400 -630 400 -650 {lab=RFOUT}
C {lab_pin.sym} 400 -650 1 0 {name=l8 sig_type=std_logic lab=RFOUT}
N 400 -570 400 -550 {lab=GND}
C {lab_pin.sym} 400 -550 3 0 {name=l9 sig_type=std_logic lab=GND}
T {Cascode base} 480 -760 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 560 -600 0 0 {name=Rcas model=rppd w=0.5e-6 l=4.06e-6 b=0 m=1 body=GND spiceprefix=X}
N 560 -630 560 -650 {lab=VCC}
C {lab_pin.sym} 560 -650 1 0 {name=l10 sig_type=std_logic lab=VCC}
N 560 -570 560 -550 {lab=cbase}
C {lab_pin.sym} 560 -550 3 0 {name=l11 sig_type=std_logic lab=cbase}
C {sg13g2_pr/cap_cmim.sym} 760 -600 0 0 {name=Ccas model=cap_cmim w=19.95e-6 l=19.95e-6 m=1 spiceprefix=X}
N 760 -630 760 -650 {lab=cbase}
C {lab_pin.sym} 760 -650 1 0 {name=l12 sig_type=std_logic lab=cbase}
N 760 -570 760 -550 {lab=cdamp}
C {lab_pin.sym} 760 -550 3 0 {name=l13 sig_type=std_logic lab=cdamp}
C {sg13g2_pr/rppd.sym} 960 -600 0 0 {name=Rcasd model=rppd w=2e-6 l=2.05e-6 b=0 m=1 body=GND spiceprefix=X}
N 960 -630 960 -650 {lab=cdamp}
C {lab_pin.sym} 960 -650 1 0 {name=l14 sig_type=std_logic lab=cdamp}
N 960 -570 960 -550 {lab=GND}
C {lab_pin.sym} 960 -550 3 0 {name=l15 sig_type=std_logic lab=GND}
T {Supply decoupling} 1160 -760 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 1240 -600 0 0 {name=Cdec model=cap_cmim w=39.95e-6 l=39.95e-6 m=1 spiceprefix=X}
N 1240 -630 1240 -650 {lab=VCC}
C {lab_pin.sym} 1240 -650 1 0 {name=l16 sig_type=std_logic lab=VCC}
N 1240 -570 1240 -550 {lab=ddamp}
C {lab_pin.sym} 1240 -550 3 0 {name=l17 sig_type=std_logic lab=ddamp}
C {sg13g2_pr/rppd.sym} 1440 -600 0 0 {name=Rdec model=rppd w=4e-6 l=2.04e-6 b=0 m=1 body=GND spiceprefix=X}
N 1440 -630 1440 -650 {lab=ddamp}
C {lab_pin.sym} 1440 -650 1 0 {name=l18 sig_type=std_logic lab=ddamp}
N 1440 -570 1440 -550 {lab=GND}
C {lab_pin.sym} 1440 -550 3 0 {name=l19 sig_type=std_logic lab=GND}
T {Q2, cascode} -200 -420 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} -120 -260 0 0 {name=q2_1 model=npn13G2 spiceprefix=X Nx=2}
N -100 -290 -100 -310 {lab=tank}
C {lab_pin.sym} -100 -310 1 0 {name=l20 sig_type=std_logic lab=tank}
N -140 -260 -160 -260 {lab=cbase}
C {lab_pin.sym} -160 -260 0 0 {name=l21 sig_type=std_logic lab=cbase}
N -100 -230 -100 -210 {lab=mid}
C {lab_pin.sym} -100 -210 3 0 {name=l22 sig_type=std_logic lab=mid}
N -100 -260 -80 -260 {lab=GND}
C {lab_pin.sym} -80 -260 0 1 {name=l23 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 80 -260 0 0 {name=q2_2 model=npn13G2 spiceprefix=X Nx=2}
N 100 -290 100 -310 {lab=tank}
C {lab_pin.sym} 100 -310 1 0 {name=l24 sig_type=std_logic lab=tank}
N 60 -260 40 -260 {lab=cbase}
C {lab_pin.sym} 40 -260 0 0 {name=l25 sig_type=std_logic lab=cbase}
N 100 -230 100 -210 {lab=mid}
C {lab_pin.sym} 100 -210 3 0 {name=l26 sig_type=std_logic lab=mid}
N 100 -260 120 -260 {lab=GND}
C {lab_pin.sym} 120 -260 0 1 {name=l27 sig_type=std_logic lab=GND}
T {Input network and Q1} -200 -80 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} -120 80 0 0 {name=Cin model=cap_cmim w=25.77e-6 l=25.77e-6 m=1 spiceprefix=X}
N -120 50 -120 30 {lab=RFIN}
C {lab_pin.sym} -120 30 1 0 {name=l28 sig_type=std_logic lab=RFIN}
N -120 110 -120 130 {lab=base}
C {lab_pin.sym} -120 130 3 0 {name=l29 sig_type=std_logic lab=base}
C {sg13g2_pr/cap_cmim.sym} 80 80 0 0 {name=Cex model=cap_cmim w=9.5e-6 l=9.5e-6 m=1 spiceprefix=X}
N 80 50 80 30 {lab=base}
C {lab_pin.sym} 80 30 1 0 {name=l30 sig_type=std_logic lab=base}
N 80 110 80 130 {lab=emit}
C {lab_pin.sym} 80 130 3 0 {name=l31 sig_type=std_logic lab=emit}
C {sg13g2_pr/inductor.sym} 280 80 0 0 {name=Le device=inductor2 w=12e-6 s=2.1e-6 d=158.71e-6 nr_r=2 m=1 spiceprefix=X}
N 280 50 280 30 {lab=emit}
C {lab_pin.sym} 280 30 1 0 {name=l32 sig_type=std_logic lab=emit}
N 280 110 280 130 {lab=GNDE}
C {lab_pin.sym} 280 130 3 0 {name=l33 sig_type=std_logic lab=GNDE}
N 310 110 310 130 {lab=GND}
C {lab_pin.sym} 310 130 3 0 {name=l34 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 520 80 0 0 {name=q1_1 model=npn13G2 spiceprefix=X Nx=2}
N 540 50 540 30 {lab=mid}
C {lab_pin.sym} 540 30 1 0 {name=l35 sig_type=std_logic lab=mid}
N 500 80 480 80 {lab=base}
C {lab_pin.sym} 480 80 0 0 {name=l36 sig_type=std_logic lab=base}
N 540 110 540 130 {lab=emit}
C {lab_pin.sym} 540 130 3 0 {name=l37 sig_type=std_logic lab=emit}
N 540 80 560 80 {lab=GND}
C {lab_pin.sym} 560 80 0 1 {name=l38 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 720 80 0 0 {name=q1_2 model=npn13G2 spiceprefix=X Nx=2}
N 740 50 740 30 {lab=mid}
C {lab_pin.sym} 740 30 1 0 {name=l39 sig_type=std_logic lab=mid}
N 700 80 680 80 {lab=base}
C {lab_pin.sym} 680 80 0 0 {name=l40 sig_type=std_logic lab=base}
N 740 110 740 130 {lab=emit}
C {lab_pin.sym} 740 130 3 0 {name=l41 sig_type=std_logic lab=emit}
N 740 80 760 80 {lab=GND}
C {lab_pin.sym} 760 80 0 1 {name=l42 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 920 80 0 0 {name=q1_3 model=npn13G2 spiceprefix=X Nx=2}
N 940 50 940 30 {lab=mid}
C {lab_pin.sym} 940 30 1 0 {name=l43 sig_type=std_logic lab=mid}
N 900 80 880 80 {lab=base}
C {lab_pin.sym} 880 80 0 0 {name=l44 sig_type=std_logic lab=base}
N 940 110 940 130 {lab=emit}
C {lab_pin.sym} 940 130 3 0 {name=l45 sig_type=std_logic lab=emit}
N 940 80 960 80 {lab=GND}
C {lab_pin.sym} 960 80 0 1 {name=l46 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1120 80 0 0 {name=q1_4 model=npn13G2 spiceprefix=X Nx=2}
N 1140 50 1140 30 {lab=mid}
C {lab_pin.sym} 1140 30 1 0 {name=l47 sig_type=std_logic lab=mid}
N 1100 80 1080 80 {lab=base}
C {lab_pin.sym} 1080 80 0 0 {name=l48 sig_type=std_logic lab=base}
N 1140 110 1140 130 {lab=emit}
C {lab_pin.sym} 1140 130 3 0 {name=l49 sig_type=std_logic lab=emit}
N 1140 80 1160 80 {lab=GND}
C {lab_pin.sym} 1160 80 0 1 {name=l50 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1320 80 0 0 {name=q1_5 model=npn13G2 spiceprefix=X Nx=2}
N 1340 50 1340 30 {lab=mid}
C {lab_pin.sym} 1340 30 1 0 {name=l51 sig_type=std_logic lab=mid}
N 1300 80 1280 80 {lab=base}
C {lab_pin.sym} 1280 80 0 0 {name=l52 sig_type=std_logic lab=base}
N 1340 110 1340 130 {lab=emit}
C {lab_pin.sym} 1340 130 3 0 {name=l53 sig_type=std_logic lab=emit}
N 1340 80 1360 80 {lab=GND}
C {lab_pin.sym} 1360 80 0 1 {name=l54 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1520 80 0 0 {name=q1_6 model=npn13G2 spiceprefix=X Nx=2}
N 1540 50 1540 30 {lab=mid}
C {lab_pin.sym} 1540 30 1 0 {name=l55 sig_type=std_logic lab=mid}
N 1500 80 1480 80 {lab=base}
C {lab_pin.sym} 1480 80 0 0 {name=l56 sig_type=std_logic lab=base}
N 1540 110 1540 130 {lab=emit}
C {lab_pin.sym} 1540 130 3 0 {name=l57 sig_type=std_logic lab=emit}
N 1540 80 1560 80 {lab=GND}
C {lab_pin.sym} 1560 80 0 1 {name=l58 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1720 80 0 0 {name=q1_7 model=npn13G2 spiceprefix=X Nx=2}
N 1740 50 1740 30 {lab=mid}
C {lab_pin.sym} 1740 30 1 0 {name=l59 sig_type=std_logic lab=mid}
N 1700 80 1680 80 {lab=base}
C {lab_pin.sym} 1680 80 0 0 {name=l60 sig_type=std_logic lab=base}
N 1740 110 1740 130 {lab=emit}
C {lab_pin.sym} 1740 130 3 0 {name=l61 sig_type=std_logic lab=emit}
N 1740 80 1760 80 {lab=GND}
C {lab_pin.sym} 1760 80 0 1 {name=l62 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1920 80 0 0 {name=q1_8 model=npn13G2 spiceprefix=X Nx=2}
N 1940 50 1940 30 {lab=mid}
C {lab_pin.sym} 1940 30 1 0 {name=l63 sig_type=std_logic lab=mid}
N 1900 80 1880 80 {lab=base}
C {lab_pin.sym} 1880 80 0 0 {name=l64 sig_type=std_logic lab=base}
N 1940 110 1940 130 {lab=emit}
C {lab_pin.sym} 1940 130 3 0 {name=l65 sig_type=std_logic lab=emit}
N 1940 80 1960 80 {lab=GND}
C {lab_pin.sym} 1960 80 0 1 {name=l66 sig_type=std_logic lab=GND}
T {Bias mirror} -200 260 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 420 0 0 {name=MN1 model=sg13_lv_nmos w=2e-6 l=1e-6 ng=1 m=1 spiceprefix=X}
N -100 390 -100 370 {lab=IREF}
C {lab_pin.sym} -100 370 1 0 {name=l67 sig_type=std_logic lab=IREF}
N -140 420 -160 420 {lab=IREF}
C {lab_pin.sym} -160 420 0 0 {name=l68 sig_type=std_logic lab=IREF}
N -100 450 -100 470 {lab=GND}
C {lab_pin.sym} -100 470 3 0 {name=l69 sig_type=std_logic lab=GND}
N -100 420 -80 420 {lab=GND}
C {lab_pin.sym} -80 420 0 1 {name=l70 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 420 0 0 {name=MN2 model=sg13_lv_nmos w=2e-6 l=1e-6 ng=1 m=1 spiceprefix=X}
N 100 390 100 370 {lab=pgate}
C {lab_pin.sym} 100 370 1 0 {name=l71 sig_type=std_logic lab=pgate}
N 60 420 40 420 {lab=IREF}
C {lab_pin.sym} 40 420 0 0 {name=l72 sig_type=std_logic lab=IREF}
N 100 450 100 470 {lab=GND}
C {lab_pin.sym} 100 470 3 0 {name=l73 sig_type=std_logic lab=GND}
N 100 420 120 420 {lab=GND}
C {lab_pin.sym} 120 420 0 1 {name=l74 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 420 0 0 {name=MP1 model=sg13_lv_pmos w=4e-6 l=1e-6 ng=1 m=1 spiceprefix=X}
N 300 450 300 470 {lab=pgate}
C {lab_pin.sym} 300 470 3 0 {name=l75 sig_type=std_logic lab=pgate}
N 260 420 240 420 {lab=pgate}
C {lab_pin.sym} 240 420 0 0 {name=l76 sig_type=std_logic lab=pgate}
N 300 390 300 370 {lab=VCC}
C {lab_pin.sym} 300 370 1 0 {name=l77 sig_type=std_logic lab=VCC}
N 300 420 320 420 {lab=VCC}
C {lab_pin.sym} 320 420 0 1 {name=l78 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 420 0 0 {name=MP2 model=sg13_lv_pmos w=4e-6 l=1e-6 ng=1 m=10 spiceprefix=X}
N 500 450 500 470 {lab=refc}
C {lab_pin.sym} 500 470 3 0 {name=l79 sig_type=std_logic lab=refc}
N 460 420 440 420 {lab=pgate}
C {lab_pin.sym} 440 420 0 0 {name=l80 sig_type=std_logic lab=pgate}
N 500 390 500 370 {lab=VCC}
C {lab_pin.sym} 500 370 1 0 {name=l81 sig_type=std_logic lab=VCC}
N 500 420 520 420 {lab=VCC}
C {lab_pin.sym} 520 420 0 1 {name=l82 sig_type=std_logic lab=VCC}
T {Reference and base feed} 640 260 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 720 420 0 0 {name=RB model=rppd w=0.5e-6 l=9.77e-6 b=0 m=1 body=GND spiceprefix=X}
N 720 390 720 370 {lab=refc}
C {lab_pin.sym} 720 370 1 0 {name=l83 sig_type=std_logic lab=refc}
N 720 450 720 470 {lab=base}
C {lab_pin.sym} 720 470 3 0 {name=l84 sig_type=std_logic lab=base}
C {sg13g2_pr/rppd.sym} 920 420 0 0 {name=Rcomp model=rppd w=0.5e-6 l=80.09e-6 b=0 m=1 body=GND spiceprefix=X}
N 920 390 920 370 {lab=refc}
C {lab_pin.sym} 920 370 1 0 {name=l85 sig_type=std_logic lab=refc}
N 920 450 920 470 {lab=refb}
C {lab_pin.sym} 920 470 3 0 {name=l86 sig_type=std_logic lab=refb}
C {sg13g2_pr/cap_cmim.sym} 1120 420 0 0 {name=Cref model=cap_cmim w=19.95e-6 l=19.95e-6 m=1 spiceprefix=X}
N 1120 390 1120 370 {lab=refc}
C {lab_pin.sym} 1120 370 1 0 {name=l87 sig_type=std_logic lab=refc}
N 1120 450 1120 470 {lab=GND}
C {lab_pin.sym} 1120 470 3 0 {name=l88 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1320 420 0 0 {name=qr_1 model=npn13G2 spiceprefix=X Nx=1}
N 1340 390 1340 370 {lab=refc}
C {lab_pin.sym} 1340 370 1 0 {name=l89 sig_type=std_logic lab=refc}
N 1300 420 1280 420 {lab=refb}
C {lab_pin.sym} 1280 420 0 0 {name=l90 sig_type=std_logic lab=refb}
N 1340 450 1340 470 {lab=GND}
C {lab_pin.sym} 1340 470 3 0 {name=l91 sig_type=std_logic lab=GND}
N 1340 420 1360 420 {lab=GND}
C {lab_pin.sym} 1360 420 0 1 {name=l92 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1520 420 0 0 {name=qr_2 model=npn13G2 spiceprefix=X Nx=1}
N 1540 390 1540 370 {lab=refc}
C {lab_pin.sym} 1540 370 1 0 {name=l93 sig_type=std_logic lab=refc}
N 1500 420 1480 420 {lab=refb}
C {lab_pin.sym} 1480 420 0 0 {name=l94 sig_type=std_logic lab=refb}
N 1540 450 1540 470 {lab=GND}
C {lab_pin.sym} 1540 470 3 0 {name=l95 sig_type=std_logic lab=GND}
N 1540 420 1560 420 {lab=GND}
C {lab_pin.sym} 1560 420 0 1 {name=l96 sig_type=std_logic lab=GND}
