Return-link mixer model, operating point of the bias and the pair
.include header.spice
.include cells.spice
.include point.spice

* bias, replica and the pair with the DC path above it
xbias iref range gp gn lobias sinkbias sinkhigh feed gatefeed vdd 0 bias
xreplica feed gatefeed lobias vdd 0 replica
xpair sp sn gp gn vssrf vdd rf_pair
xgates gp gn vdd 0 rf_gate_loads
xquad outp outn sp sn glop glon 0 quad
xlo lop lon glop glon lobias 0 lo_coupling
xload outp outn vdd 0 load

* supply, reference and range
vvdd vdd 0 {vdd}
iiref vdd iref 10u
vrange range_src 0 {high_range*vdd}
rrange range_src range 1k
vssrf vssrf 0 0

* RF source idle, 100 ohm and 1 nF per side
rrfp 0 rf_cp 100
rrfn 0 rf_cn 100
ccrfp rf_cp gp 1n
ccrfn rf_cn gn 1n

* LO idle, 50 ohm sources terminated on the bench
rlop 0 lop 50
rlon 0 lon 50
rtlop lop 0 50
rtlon lon 0 50

.control
set num_threads=1
op
let pair_current = i(vssrf)
let gate_p = v(gp)
let gate_n = v(gn)
let gate_feed = v(gatefeed)
let lo_bias = v(lobias)
let sink_bias = v(sinkbias)
let sink_high = v(sinkhigh)
let drain_p = v(sp)
let drain_n = v(sn)
let out_p = v(outp)
let out_n = v(outn)
let supply = v(vdd)
print supply pair_current gate_p gate_n gate_feed lo_bias sink_bias sink_high drain_p drain_n out_p out_n > operating_point.txt
.endc
.end
