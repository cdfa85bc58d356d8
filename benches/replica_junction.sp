Return-link mixer DTMOS replica junction current against one pair device
.include ../circuits/replica.spice
.include ../circuits/rf_pair.spice
.param vdd=1.2

xrep feed gatefeed lobias vdd 0 replica
xpair dp dn gp gn 0 vdd rf_pair

* supply, LO bias and drains at the mean quad-source level
vvdd vdd 0 {vdd}
vlobias lobias 0 1.0
vfeed feed 0 0.4
vdp dp 0 0.4
vdn dn 0 0.4

* one gate source, at the pair's slow_hot gate level
* The loop puts the pair's gates at 0.47 to 0.5 V at slow_hot. A fixed 0.48 V
* is used at every corner, because the figure is a ratio of two junction
* currents at one gate voltage and moves little with it.
vbias bias 0 0.48
vamprep bias gatefeed 0
vampp bias feedp 0
vampn bias feedn 0
xfeedp feedp gp 0 sky130_fd_pr__res_high_po w=0.35 l=21.3
xfeedn feedn gn 0 sky130_fd_pr__res_high_po w=0.35 l=21.3

.control
set num_threads=1
save v(bias) v(gatefeed) v(xrep.rgate) v(gp) v(gn) i(vamprep) i(vampp) i(vampn) i(vfeed) i(vdp)
op

* take each junction current from what enters its gate feed
* Neither gate draws DC, so the current into GATEFEED is the replica's
* junction current and the current into each pair feed is that device's.
let replica_na = 1e9*i(vamprep)
let pair_p_na = 1e9*i(vampp)
let pair_n_na = 1e9*i(vampn)
let chain_mv = 1e3*(v(gatefeed) - v(xrep.rgate))
let unit_mv = 1e3*(v(bias) - v(gp))
let drain_ua = -1e6*i(vfeed)
let pair_drain_ua = -1e6*i(vdp)
print replica_na pair_p_na pair_n_na chain_mv unit_mv drain_ua pair_drain_ua

* stop without a figure unless both sides draw junction current
if replica_na <= 0 or pair_p_na <= 0 or unit_mv <= 0
  echo "error: no junction current to compare, no figure printed"
  quit 1
end

* count the drawn units from the chain's drop
let unit_kohm = unit_mv/pair_p_na*1e3
let feed_units = chain_mv/(unit_kohm*replica_na*1e-3)
let junction_ratio = pair_p_na/replica_na
let feed_match = chain_mv/unit_mv
print unit_kohm feed_units junction_ratio feed_match
.endc
.end
