IF load pole and resistance of each side

* one copy of the load for each driven side
xdutp outp_a outn_a vdd 0 load
xdutn outp_b outn_b vdd 0 load

* supply, an AC ground for both sides
vvdd vdd 0 {vdd}

* test currents, 1 A AC so that each output voltage reads in ohms
itestp 0 outp_a dc 0 ac 1
itestn 0 outn_b dc 0 ac 1

.control
set num_threads=1
ac dec 100 1k 10g

* preset each measure, since a failed meas keeps its old value
let zdc_p = 0
let zdc_n = 0
let rl_p = 0
let rl_n = 0
let pole_p = 0
let pole_n = 0

* measure low-frequency impedance and RL at 1 MHz
meas ac zdc_p find vdb(outp_a) at=1k
meas ac zdc_n find vdb(outn_b) at=1k
meas ac rl_p find vm(outp_a) at=1meg
meas ac rl_n find vm(outn_b) at=1meg

* find the -3 dB frequency of each side
let target_p = zdc_p - 3.0103
let target_n = zdc_n - 3.0103
meas ac pole_p when vdb(outp_a)=$&target_p fall=1
meas ac pole_n when vdb(outn_b)=$&target_n fall=1

* check every measure before printing
if zdc_p = 0 or zdc_n = 0 or rl_p = 0 or rl_n = 0 or pole_p = 0 or pole_n = 0
  echo load_pole error: a measure was not found and no figure is printed
else
  let rl_p_ohm = rl_p
  let rl_n_ohm = rl_n
  let pole_p_mhz = pole_p / 1e6
  let pole_n_mhz = pole_n / 1e6
  let pole_low_mhz = pole_p_mhz
  let pole_high_mhz = pole_n_mhz
  if pole_n_mhz < pole_p_mhz
    let pole_low_mhz = pole_n_mhz
    let pole_high_mhz = pole_p_mhz
  end
  print rl_p_ohm rl_n_ohm pole_p_mhz pole_n_mhz pole_low_mhz pole_high_mhz
end
.endc
.end
