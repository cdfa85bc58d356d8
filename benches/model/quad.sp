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
xquad outp outn sp sn glop glon 0 quad
xlo lop lon glop glon lobias 0 lo_coupling
vdp outp 0 dc {out_p} sin({out_p} {adrain} {fdrain})
vdn outn 0 dc {out_n} sin({out_n} {-adrain} {fdrain})
vlobias lobias 0 {lo_bias}

* each source loaded by the pair's drain, its output conductance through a
* DC block and its drain capacitance
* Without them the quad's output admittance reads half of what it is in the
* mixer, since the pair's drain shunts the shared source at the IF.
rtermp sp termp {1/max(pair_conductance, 1n)}
rtermn sn termn {1/max(pair_conductance, 1n)}
cblockp termp 0 1u
cblockn termn 0 1u
ctermp sp 0 {drain_capacitance}
ctermn sn 0 {drain_capacitance}

* sources fed the pair's current, with an RF current on each
* The 10 uA tone at 403 MHz, about half the pair's signal current at -40 dBm,
* reads the mean source admittance over the LO cycle.
.param irf=10u
vmsp sp sp_sink 0
vmsn sn sn_sink 0
isp sp_sink 0 dc {quad_current} sin({quad_current} {irf} {frf})
isn sn_sink 0 dc {quad_current} sin({quad_current} {-irf} {frf})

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
save v(sp) v(sn) v(outp) v(outn) i(vdp) i(vdn) i(vmsp) i(vmsn)
tran 20p 1.2u 0 20p
let ioutp = -i(vdp)
let ioutn = -i(vdn)
let isp = i(vmsp)
let isn = i(vmsn)
let sources_p = v(sp)
let sources_n = v(sn)
let drains = v(outp) - v(outn)
wrdata quad.txt ioutp ioutn isp isn sources_p sources_n drains
.endc
.end
