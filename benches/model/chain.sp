Return-link mixer model, quad, loads and followers fed the pair's current
.include header.spice
.include cells.spice
.include point.spice
.param flo=393meg
.param frf=403meg
.param fimage={2*flo - frf}
* 0 dBm available from 50 ohm: 0.632 V peak open circuit per side
.param alo=0.6325

* quad behind its LO coupling, into the loads and the followers
xquad outp outn sp sn glop glon 0 quad
xlo lop lon glop glon lobias 0 lo_coupling
xload outp outn vdd 0 load
xbuf outp outn ifp ifn sinkbias sinkhigh vdd 0 if_buffer
xifpins ifp ifn vdd 0 if_pin_loads

* each source loaded by the pair's drain, its output conductance to the
* mean source level and its drain capacitance
* The idle pair itself would double the run's time, and the six runs of the
* compression table are relative to one another and to the held run beside them.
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
vsinkbias sinkbias 0 {sink_bias}
vsinkhigh sinkhigh 0 {sink_high}

* LO, 50 ohm per side, terminated on the bench
vlop lo_srcp 0 sin(0 {alo} {flo})
vlon lo_srcn 0 sin(0 {-alo} {flo})
rlop lo_srcp lop 50
rlon lo_srcn lon 50
rtlop lop 0 50
rtlon lon 0 50

* IF loads
cifp ifp 0 1p
cifn ifn 0 1p
ccifp ifp if_acp 1n
ccifn ifn if_acn 1n
rifp if_acp 0 20k
rifn if_acn 0 20k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* 60,000 steps: 0.2 us to settle, then a 1 us window
save v(ifp) v(ifn)
tran 20p 1.2u 0 20p
let ifd = v(ifp) - v(ifn)
wrdata chain.txt ifd
.endc
.end
