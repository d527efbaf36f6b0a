Beatank tuning array alone, capacitance of each half at 300 MHz, codes 0 and 255
.param fmeas=300meg
.param gate=0
.param acp=1
.param acn=0

* tank ends at the centre-tap supply, one driven at a time
vp out_p 0 dc {vdd} ac {acp}
vn out_n 0 dc {vdd} ac {acn}

* switch gates from a driver of about 500 ohm
vgate gsrc 0 {gate*vdd}
rg0 gsrc b0 500
rg1 gsrc b1 500
rg2 gsrc b2 500
rg3 gsrc b3 500
rg4 gsrc b4 500
rg5 gsrc b5 500
rg6 gsrc b6 500
rg7 gsrc b7 500

* hold level from the driver's divider, 3 kohm with its 2 pF
vhold hsrc 0 {vdd/2}
rhold hsrc vmid 3k
chold vmid 0 2p

xa out_p out_n b0 b1 b2 b3 b4 b5 b6 b7 vmid 0 tune_array

.control
set num_threads=1
alterparam gate=0
alterparam acp=1
alterparam acn=0
reset
ac lin 1 300meg 300meg
let c = -imag(i(vp))/(2*pi*300e6)
set cp0 = $&c
alterparam acp=0
alterparam acn=1
reset
ac lin 1 300meg 300meg
let c = -imag(i(vn))/(2*pi*300e6)
set cn0 = $&c

alterparam gate=1
alterparam acp=1
alterparam acn=0
reset
ac lin 1 300meg 300meg
let c = -imag(i(vp))/(2*pi*300e6)
set cp255 = $&c
let q = imag(i(vp))/real(i(vp))
set qp255 = $&q
alterparam acp=0
alterparam acn=1
reset
ac lin 1 300meg 300meg
let c = -imag(i(vn))/(2*pi*300e6)
set cn255 = $&c
let q = imag(i(vn))/real(i(vn))
set qn255 = $&q

* scalars kept in variables, since each reset starts a new plot
let cp0_pf = $cp0*1e12
let cn0_pf = $cn0*1e12
let cp255_pf = $cp255*1e12
let cn255_pf = $cn255*1e12
let qp255 = $qp255
let qn255 = $qn255
let ratio_p = $cp255/$cp0
let ratio_n = $cn255/$cn0
let cap_ratio = ratio_p
if ratio_n < ratio_p
  let cap_ratio = ratio_n
end
print cp0_pf cn0_pf cp255_pf cn255_pf qp255 qn255 ratio_p ratio_n cap_ratio
.endc
.end
