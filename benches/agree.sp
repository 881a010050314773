pinzel agree: transition levels of the whole converter, each found by a successive approximation of its own

.include ../cells/pz_adc.spice
.include converter.spice

* input moved by the searches, through 50 ohm a side
vip sinp 0 dc 0.25
vin sinn 0 dc 0.25
rsp sinp inp 50
rsn sinn inn 50

.control
set num_threads=1

* transitions searched in this run
let first = 1
let last = 15
.include agree.ctl
.endc

.end
