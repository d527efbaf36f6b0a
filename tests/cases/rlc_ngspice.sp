* rlc tank and two tones written by ngspice wrdata (cd tests/cases && ngspice -b rlc_ngspice.sp)

* source, 25 ohm input and transconductance into the tank
vemf emf 0 dc 0 ac 1
rsource emf term 50
rseries term pin 10
rshunt pin 0 15
gdrive 0 out pin 0 20m
rtank out 0 900
ltank out 0 30n
ctank out 0 8p

* two tones
vlow low 0 dc 0.3 sin(0 0.2 300meg)
vhigh tone low dc 0 sin(0 0.05 330meg)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
ac lin 351 100meg 800meg
let out = v(out)
let pin = v(pin)
let term = v(term)
let emf = v(emf)
wrdata rlc_ngspice_ac.dat out pin term emf
tran 20p 60n 0 25p
let tone = v(tone)
wrdata rlc_ngspice_tran.dat tone
.endc
.end
