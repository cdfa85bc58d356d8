v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {mixer.sym} 0 0 0 0 {name=xdut}
N -200 -120 -140 -120 {lab=rfp}
C {lab_pin.sym} -200 -120 0 0 {name=p1 sig_type=std_logic lab=rfp}
N -200 -80 -140 -80 {lab=rfn}
C {lab_pin.sym} -200 -80 0 0 {name=p2 sig_type=std_logic lab=rfn}
N -200 -20 -140 -20 {lab=lop}
C {lab_pin.sym} -200 -20 0 0 {name=p3 sig_type=std_logic lab=lop}
N -200 20 -140 20 {lab=lon}
C {lab_pin.sym} -200 20 0 0 {name=p4 sig_type=std_logic lab=lon}
N -200 80 -140 80 {lab=iref}
C {lab_pin.sym} -200 80 0 0 {name=p5 sig_type=std_logic lab=iref}
N -200 120 -140 120 {lab=range}
C {lab_pin.sym} -200 120 0 0 {name=p6 sig_type=std_logic lab=range}
N 140 -20 200 -20 {lab=ifp}
C {lab_pin.sym} 200 -20 0 1 {name=p7 sig_type=std_logic lab=ifp}
N 140 20 200 20 {lab=ifn}
C {lab_pin.sym} 200 20 0 1 {name=p8 sig_type=std_logic lab=ifn}
N 0 -220 0 -180 {lab=vdd}
C {lab_pin.sym} 0 -220 0 1 {name=p9 sig_type=std_logic lab=vdd}
N -40 180 -40 220 {lab=0}
C {gnd.sym} -40 220 0 0 {name=l10 lab=0}
N 40 180 40 220 {lab=vssrf}
C {lab_pin.sym} 40 220 0 1 {name=p11 sig_type=std_logic lab=vssrf}
T {Junctions that the drawn blocks leave out} -620 300 0 0 0.4 0.4 {}
C {rf_gate_loads.sym} -500 420 0 0 {name=xgates}
N -620 400 -580 400 {lab=rfp}
C {lab_pin.sym} -620 400 0 0 {name=p12 sig_type=std_logic lab=rfp}
N -620 440 -580 440 {lab=rfn}
C {lab_pin.sym} -620 440 0 0 {name=p13 sig_type=std_logic lab=rfn}
N -500 340 -500 360 {lab=vdd}
C {lab_pin.sym} -500 340 0 1 {name=p14 sig_type=std_logic lab=vdd}
C {gnd.sym} -500 480 0 0 {name=l15 lab=0}
C {if_pin_loads.sym} 500 420 0 0 {name=xifpins}
N 380 400 420 400 {lab=ifp}
C {lab_pin.sym} 380 400 0 0 {name=p16 sig_type=std_logic lab=ifp}
N 380 440 420 440 {lab=ifn}
C {lab_pin.sym} 380 440 0 0 {name=p17 sig_type=std_logic lab=ifn}
N 500 340 500 360 {lab=vdd}
C {lab_pin.sym} 500 340 0 1 {name=p18 sig_type=std_logic lab=vdd}
C {gnd.sym} 500 480 0 0 {name=l19 lab=0}
T {Return-link mixer testbench} -1140 -940 0 0 0.6 0.6 {}
T {RF source} -1140 -830 0 0 0.4 0.4 {}
C {lab_pin.sym} -1100 -740 0 0 {name=p20 sig_type=std_logic lab=rfp}
N -1100 -740 -1100 -720 {lab=rfp}
C {capa.sym} -1100 -690 0 0 {name=ccrfp m=1 value=1n}
N -1100 -660 -1100 -620 {lab=rf_cp}
C {lab_pin.sym} -1100 -640 0 0 {name=p21 sig_type=std_logic lab=rf_cp}
C {res.sym} -1100 -590 0 0 {name=rrfp m=1 value=100}
N -1100 -560 -1100 -520 {lab=rf_srcp}
C {lab_pin.sym} -1100 -540 0 0 {name=p22 sig_type=std_logic lab=rf_srcp}
C {vsource.sym} -1100 -490 0 0 {name=vrfp value="sin(0 \{arf/2\} \{frf\})" savecurrent=false}
C {gnd.sym} -1100 -460 0 0 {name=l23 lab=0}
C {lab_pin.sym} -960 -740 0 0 {name=p24 sig_type=std_logic lab=rfn}
N -960 -740 -960 -720 {lab=rfn}
C {capa.sym} -960 -690 0 0 {name=ccrfn m=1 value=1n}
N -960 -660 -960 -620 {lab=rf_cn}
C {lab_pin.sym} -960 -640 0 0 {name=p25 sig_type=std_logic lab=rf_cn}
C {res.sym} -960 -590 0 0 {name=rrfn m=1 value=100}
N -960 -560 -960 -520 {lab=rf_srcn}
C {lab_pin.sym} -960 -540 0 0 {name=p26 sig_type=std_logic lab=rf_srcn}
C {vsource.sym} -960 -490 0 0 {name=vrfn value="sin(0 \{-arf/2\} \{frf\})" savecurrent=false}
C {gnd.sym} -960 -460 0 0 {name=l27 lab=0}
T {LO source and terminations} -780 -830 0 0 0.4 0.4 {}
C {lab_pin.sym} -740 -740 0 0 {name=p28 sig_type=std_logic lab=lop}
N -740 -740 -740 -720 {lab=lop}
C {res.sym} -740 -690 0 0 {name=rlop m=1 value=50}
N -740 -660 -740 -620 {lab=lo_srcp}
C {lab_pin.sym} -740 -640 0 0 {name=p29 sig_type=std_logic lab=lo_srcp}
C {vsource.sym} -740 -590 0 0 {name=vlop value="sin(0 \{alo\} \{flo\})" savecurrent=false}
C {gnd.sym} -740 -560 0 0 {name=l30 lab=0}
C {lab_pin.sym} -620 -740 0 0 {name=p31 sig_type=std_logic lab=lop}
N -620 -740 -620 -720 {lab=lop}
C {res.sym} -620 -690 0 0 {name=rtlop m=1 value=50}
C {gnd.sym} -620 -660 0 0 {name=l32 lab=0}
C {lab_pin.sym} -500 -740 0 0 {name=p33 sig_type=std_logic lab=lon}
N -500 -740 -500 -720 {lab=lon}
C {res.sym} -500 -690 0 0 {name=rlon m=1 value=50}
N -500 -660 -500 -620 {lab=lo_srcn}
C {lab_pin.sym} -500 -640 0 0 {name=p34 sig_type=std_logic lab=lo_srcn}
C {vsource.sym} -500 -590 0 0 {name=vlon value="sin(0 \{-alo\} \{flo\})" savecurrent=false}
C {gnd.sym} -500 -560 0 0 {name=l35 lab=0}
C {lab_pin.sym} -380 -740 0 0 {name=p36 sig_type=std_logic lab=lon}
N -380 -740 -380 -720 {lab=lon}
C {res.sym} -380 -690 0 0 {name=rtlon m=1 value=50}
C {gnd.sym} -380 -660 0 0 {name=l37 lab=0}
T {Supply, reference and range} -220 -830 0 0 0.4 0.4 {}
C {lab_pin.sym} -180 -740 0 0 {name=p38 sig_type=std_logic lab=vdd}
N -180 -740 -180 -720 {lab=vdd}
C {vsource.sym} -180 -690 0 0 {name=vvdd value="\{vdd\}" savecurrent=false}
C {gnd.sym} -180 -660 0 0 {name=l39 lab=0}
C {lab_pin.sym} -60 -740 0 0 {name=p40 sig_type=std_logic lab=vdd}
N -60 -740 -60 -720 {lab=vdd}
C {isource.sym} -60 -690 0 0 {name=iiref value=10u}
N -60 -660 -60 -640 {lab=iref}
C {lab_pin.sym} -60 -640 0 0 {name=p41 sig_type=std_logic lab=iref}
C {lab_pin.sym} 60 -740 0 0 {name=p42 sig_type=std_logic lab=range}
N 60 -740 60 -720 {lab=range}
C {res.sym} 60 -690 0 0 {name=rrange m=1 value=1k}
N 60 -660 60 -620 {lab=range_src}
C {lab_pin.sym} 60 -640 0 0 {name=p43 sig_type=std_logic lab=range_src}
C {vsource.sym} 60 -590 0 0 {name=vrange value="\{high_range*vdd\}" savecurrent=false}
C {gnd.sym} 60 -560 0 0 {name=l44 lab=0}
C {lab_pin.sym} 180 -740 0 0 {name=p45 sig_type=std_logic lab=vssrf}
N 180 -740 180 -720 {lab=vssrf}
C {vsource.sym} 180 -690 0 0 {name=vssrf value=0 savecurrent=false}
C {gnd.sym} 180 -660 0 0 {name=l46 lab=0}
T {IF loads} 320 -830 0 0 0.4 0.4 {}
C {lab_pin.sym} 360 -740 0 0 {name=p47 sig_type=std_logic lab=ifp}
N 360 -740 360 -720 {lab=ifp}
C {capa.sym} 360 -690 0 0 {name=cifp m=1 value=1p}
C {gnd.sym} 360 -660 0 0 {name=l48 lab=0}
C {lab_pin.sym} 480 -740 0 0 {name=p49 sig_type=std_logic lab=ifp}
N 480 -740 480 -720 {lab=ifp}
C {capa.sym} 480 -690 0 0 {name=ccifp m=1 value=1n}
N 480 -660 480 -620 {lab=if_acp}
C {lab_pin.sym} 480 -640 0 0 {name=p50 sig_type=std_logic lab=if_acp}
C {res.sym} 480 -590 0 0 {name=rifp m=1 value=20k}
C {gnd.sym} 480 -560 0 0 {name=l51 lab=0}
C {lab_pin.sym} 600 -740 0 0 {name=p52 sig_type=std_logic lab=ifn}
N 600 -740 600 -720 {lab=ifn}
C {capa.sym} 600 -690 0 0 {name=cifn m=1 value=1p}
C {gnd.sym} 600 -660 0 0 {name=l53 lab=0}
C {lab_pin.sym} 720 -740 0 0 {name=p54 sig_type=std_logic lab=ifn}
N 720 -740 720 -720 {lab=ifn}
C {capa.sym} 720 -690 0 0 {name=ccifn m=1 value=1n}
N 720 -660 720 -620 {lab=if_acn}
C {lab_pin.sym} 720 -640 0 0 {name=p55 sig_type=std_logic lab=if_acn}
C {res.sym} 720 -590 0 0 {name=rifn m=1 value=20k}
C {gnd.sym} 720 -560 0 0 {name=l56 lab=0}
C {code_shown.sym} 900 -820 0 0 {name=setup only_toplevel=false value=".include ../../circuits/mixer.spice
.include ../../circuits/rf_gate_loads.spice
.include ../../circuits/if_pin_loads.spice
.param vdd=1.2
.param high_range=1
.param prf_dbm=-40
.param frf=403meg
.param flo=393meg
* open-circuit differential peak of the 200 ohm source
.param arf=\{sqrt(8*200*1m*pwr(10, prf_dbm/10))\}
* 0 dBm available from 50 ohm, 0.632 V peak open circuit per side
.param alo=0.6325"}
C {code_shown.sym} 900 -300 0 0 {name=transient only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(rfp) v(rfn) v(ifp) v(ifn) i(vvdd)
* 75,000 steps, 0.5 us to settle and then a 1 us window
tran 20p 1.5u 0 20p
let rfd = v(rfp) - v(rfn)
let ifd = v(ifp) - v(ifn)
let isupply = -i(vvdd)
wrdata conversion.txt rfd ifd isupply
.endc"}
