* Mismatch of the MOS pairs and current mirrors

* The nfet pair sits at the bias of the reference buffer's gain stage, with the
* tail current split equally between its sides. Its gates sit high enough to
* leave the tail about 0.35 V at 1.62 V. The pfet pair carries the same currents
* with its gates at VR_CM, which leaves its tail about 0.2 V at 1.62 V. Sources
* hold every drain at half the supply, so a load mismatch never enters the offset.

* The nfet mirror's input current gives the follower's 100 uA at 1:4, and the
* pfet mirror takes the same current out of IN at 1:2. A copy of the IN voltage
* holds each OUT1, so a drain difference never enters the ratio error.

* Set the bias
.param tail = 20u
.param mirror_in = 25u
.param nfet_gates = 1.1
.param pfet_gates = 0.275

* Feed the supplies
Vvdd VDD 0 dc {vdd}
Vvss VSS 0 dc 0

* Bias the nfet pair, sweeping GA against GB
Inpair_tail NS VSS dc {tail}
Vnpair_gb NGB 0 dc {nfet_gates}
Vnpair_diff NGA NGB dc 0
Vnpair_da NDA 0 dc {vdd / 2}
Vnpair_db NDB 0 dc {vdd / 2}
Xnpair NDA NDB NGA NGB NS VSS mos_pair_nfet

* Bias the pfet pair the same way
Ippair_tail VDD PS dc {tail}
Vppair_gb PGB 0 dc {pfet_gates}
Vppair_diff PGA PGB dc 0
Vppair_da PDA 0 dc {vdd / 2}
Vppair_db PDB 0 dc {vdd / 2}
Xppair PDA PDB PGA PGB PS VDD mos_pair_pfet

* Feed the nfet mirror and copy IN onto OUT1
Inmirror_in VDD NFEED dc {mirror_in}
Vnmirror_in NFEED NIN dc 0
Enmirror_copy NCOPY 0 NIN 0 1
Vnmirror_out NCOPY NOUT dc 0
Xnmirror NIN NOUT VSS mos_mirror_nfet

* Feed the pfet mirror and copy IN onto OUT1
Ipmirror_in PFEED VSS dc {mirror_in}
Vpmirror_in PIN PFEED dc 0
Epmirror_copy PCOPY 0 PIN 0 1
Vpmirror_out POUT PCOPY dc 0
Xpmirror PIN POUT VDD mos_mirror_pfet

.control
* Find the nfet pair's gate difference at equal drain currents
dc Vnpair_diff -0.1 0.1 0.2m
let unbalance = i(Vnpair_db) - i(Vnpair_da)
meas dc npair_offset_v when unbalance = 0
let pair_offset_mv = 1000 * npair_offset_v
print pair_offset_mv

* Find the pfet pair's gate difference at equal drain currents
dc Vppair_diff -0.1 0.1 0.2m
let unbalance = i(Vppair_da) - i(Vppair_db)
meas dc ppair_offset_v when unbalance = 0
let pfet_pair_offset_mv = 1000 * ppair_offset_v
print pfet_pair_offset_mv

* Read both mirror ratios
op
let mirror_error_pct = 100 * (i(Vnmirror_out) / (4 * i(Vnmirror_in)) - 1)
let pfet_mirror_error_pct = 100 * (i(Vpmirror_out) / (2 * i(Vpmirror_in)) - 1)
print mirror_error_pct
print pfet_mirror_error_pct
.endc

.end
