Return-link mixer model, quad on the chain's load with its drains held
.include header.spice
.include cells.spice
.include point.spice
.param flo=393meg
.param frf=403meg
.param fimage={2*flo - frf}
* 0 dBm available from 50 ohm: 0.632 V peak open circuit per side
.param alo=0.6325

* quad behind its LO coupling, drains held at the loads' DC level
* The chain's transimpedance is its IF output over the IF current that this
* run gives for the same RF current.
xquad outp outn sp sn glop glon 0 quad
xlo lop lon glop glon lobias 0 lo_coupling
vdp outp 0 {out_p}
vdn outn 0 {out_n}

* each source loaded by the pair's drain, its output conductance to the
* mean source level and its drain capacitance
rtermp sp termp {1/max(pair_conductance, 1n)}
rtermn sn termn {1/max(pair_conductance, 1n)}
vtermp termp 0 {mean_source_level}
vtermn termn 0 {mean_source_level}
ctermp sp 0 {drain_capacitance}
ctermn sn 0 {drain_capacitance}

* the pair's mean current and its RF current at the level under study, with
* the pair's own 383 MHz tone as in the quad's run
isp sp 0 dc {quad_current} sin({quad_current} {irf} {frf})
isn sn 0 dc {quad_current} sin({quad_current} {-irf} {frf})
iimagep sp 0 sin(0 {image_share*irf} {fimage} 0 0 {image_phase})
iimagen sn 0 sin(0 {-image_share*irf} {fimage} 0 0 {image_phase})

* supplies and bias
vlobias lobias 0 {lo_bias}
vvdd vdd 0 {vdd}

* LO, 50 ohm per side, terminated on the bench
vlop lo_srcp 0 sin(0 {alo} {flo})
vlon lo_srcn 0 sin(0 {-alo} {flo})
rlop lo_srcp lop 50
rlon lo_srcn lon 50
rtlop lop 0 50
rtlon lon 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* 60,000 steps: 0.2 us to settle, then a 1 us window
save i(vdp) i(vdn)
tran 20p 1.2u 0 20p
let idiff = i(vdn) - i(vdp)
wrdata chain_held.txt idiff
.endc
.end
