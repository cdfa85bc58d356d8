Quad commutation efficiency
.include ../circuits/lo_coupling.spice
.param vdd=1.2
.param flo=393meg
* 0 dBm available from 50 ohm: 0.632 V peak open circuit per side
.param alo=0.6325
* LO bias and load drop from an operating point of the mixer's schematic at tt
.param lobias=1.0
.param load_drop=0.35

xdut outp outn sp sn gp gn 0 quad
xlo lop lon gp gn lobias 0 lo_coupling

* LO bias
vlobias lobias 0 {lobias}

* LO, 50 ohm per side, terminated on the bench
vlop lo_srcp 0 sin(0 {alo} {flo})
vlon lo_srcn 0 sin(0 {-alo} {flo})
rlop lo_srcp lop 50
rlon lo_srcn lon 50
rtlop lop 0 50
rtlon lon 0 50

* drains held at the loads' DC level
voutp outp 0 {vdd - load_drop}
voutn outn 0 {vdd - load_drop}

* Unequal source currents, 130 uA plus and minus 10 %, because equal ones cancel the figure
vmsp sp sp_sink 0
vmsn sn sn_sink 0
isp sp_sink 0 143u
isn sn_sink 0 117u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save i(voutp) i(voutn) i(vmsp) i(vmsn)
* 23,000 steps: 0.2 us to settle, then 100 LO periods
tran 20p 460n 0 20p
let ioutp = -i(voutp)
let ioutn = -i(voutn)
let isp = i(vmsp)
let isn = i(vmsn)
wrdata quad_commutation.txt ioutp ioutn isp isn
.endc
.end
