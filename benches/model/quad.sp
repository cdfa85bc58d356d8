Return-link mixer model, quad with the LO running
.include header.spice
.include cells.spice
.include point.spice
.param flo=393meg
.param frf=403meg
* 0 dBm available from 50 ohm: 0.632 V peak open circuit per side
.param alo=0.6325

* quad behind its LO coupling, drains held at the loads' DC level
* The 11 MHz tone on the drains reads the quad's mean output admittance,
* which shunts the loads at the IF.
.param adrain=5m
.param fdrain=11meg
xquad outp outn qsp qsn glop glon 0 quad
xlo lop lon glop glon lobias 0 lo_coupling
vdp outp 0 dc {out_p} sin({out_p} {adrain} {fdrain})
vdn outn 0 dc {out_n} sin({out_n} {-adrain} {fdrain})

* sources on the pair, idle, its gates on the RF network and fed as bias feeds them
* A lumped load of the pair's drain capacitance and output conductance
* misses the current that its gates feed back at 383 MHz, where the quad's
* time-varying source admittance puts a second tone that folds to the IF.
xpair dp dn gp gn vssrf vdd rf_pair
xgates gp gn vdd 0 rf_gate_loads
vgatefeed gatefeed 0 {gate_feed}
xfeedp gatefeed gp 0 sky130_fd_pr__res_high_po w=0.35 l=21.3
xfeedn gatefeed gn 0 sky130_fd_pr__res_high_po w=0.35 l=21.3
rrfp 0 rf_cp 100
rrfn 0 rf_cn 100
ccrfp rf_cp gp 1n
ccrfn rf_cn gn 1n

* RF current drawn beside the pair, and ammeters into the pair and the quad
* The 10 uA tone at 403 MHz is about half the pair's signal current at -40 dBm.
* The 383 MHz tone beside it is the one that the pair's gates would add under
* the quad's ripple, which the idle pair here can't make.
.param irf=10u
.param fimage={2*flo - frf}
vpairp sp dp 0
vpairn sn dn 0
vinjp sp injp 0
vinjn sn injn 0
iinjp injp 0 dc 0 sin(0 {irf} {frf})
iinjn injn 0 dc 0 sin(0 {-irf} {frf})
iimagep injp 0 sin(0 {image_share*irf} {fimage} 0 0 {image_phase})
iimagen injn 0 sin(0 {-image_share*irf} {fimage} 0 0 {image_phase})
vesp qsp sp 0
vesn qsn sn 0

* supplies and bias
vlobias lobias 0 {lo_bias}
vvdd vdd 0 {vdd}
vssrf vssrf 0 0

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
save v(sp) v(sn) v(gp) v(gn) v(outp) v(outn) i(vdp) i(vdn) i(vinjp) i(vinjn) i(vpairp) i(vpairn) i(vesp) i(vesn)
tran 20p 1.2u 0 20p
let ioutp = -i(vdp)
let ioutn = -i(vdn)
let injected = i(vinjp) - i(vinjn)
let pair_p = i(vpairp)
let pair_n = i(vpairn)
let entering = i(vesp) - i(vesn)
let sources_p = v(sp)
let sources_n = v(sn)
let gates = v(gp) - v(gn)
let drains = v(outp) - v(outn)
wrdata quad.txt ioutp ioutn injected pair_p pair_n entering sources_p sources_n gates drains
.endc
.end
