Return-link mixer model, DTMOS pair under the quad's source ripple
.include header.spice
.include cells.spice
.include point.spice
.param flo=393meg
.param frf=403meg
.param prf_dbm=-40
* open-circuit differential peak of the 200 ohm source
.param arf={sqrt(8*200*1m*pwr(10, prf_dbm/10))}

* pair on its gate feeds, its gates on the RF source
xpair sp sn gp gn vssrf vdd rf_pair
xgates gp gn vdd 0 rf_gate_loads
vgatefeed gatefeed 0 {gate_feed}
xfeedp gatefeed gp 0 sky130_fd_pr__res_high_po w=0.35 l=21.3
xfeedn gatefeed gn 0 sky130_fd_pr__res_high_po w=0.35 l=21.3
vrfp rf_srcp 0 sin(0 {arf/2} {frf})
vrfn rf_srcn 0 sin(0 {-arf/2} {frf})
rrfp rf_srcp rf_cp 100
rrfn rf_srcn rf_cn 100
ccrfp rf_cp gp 1n
ccrfn rf_cn gn 1n

* drains driven with the quad run's mean source level and its LO and 2 LO ripple
* The ripple reaches the gates through each drain's capacitance and moves
* the pair's transconductance at 2 LO, so the pair itself puts a 383 MHz
* current beside its 403 MHz one.
vlop sp sp_lo sin(0 {ripple_lo_p} {flo} 0 0 {phase_lo_p})
vdp sp_lo 0 sin({ripple_level} {ripple_2lo_p} {2*flo} 0 0 {phase_2lo_p})
vlon sn sn_lo sin(0 {ripple_lo_n} {flo} 0 0 {phase_lo_n})
vdn sn_lo 0 sin({ripple_level} {ripple_2lo_n} {2*flo} 0 0 {phase_2lo_n})

* supplies
vvdd vdd 0 {vdd}
vssrf vssrf 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* 60,000 steps: 0.2 us to settle, then a 1 us window
save v(gp) v(gn) i(vlop) i(vlon)
tran 20p 1.2u 0 20p
let gates = v(gp) - v(gn)
let drawn = -(i(vlop) - i(vlon))
wrdata pair_ripple.txt gates drawn
.endc
.end
