OTA-A input-referred offset of pair a and pair b, DC, one mismatch sample a run

.options method=gear reltol=1e-4 itl1=400
.csparam vddc = {vdd}

* supplies, VCM through the bench's 50 ohm
vdd vdda 0 {vdd}
vvcm vcmsrc 0 0.6
rvcm vcmsrc vcm 50

* bias with the pump clock stopped
xbias vbn vcn vcn vcp vbp vcmi vpump 0 vdda vdda 0 bias

* pair a active first, then pair b; vact moves the input to the active pair
vsela sela 0 {vdd}
vselb selb 0 0
vact act 0 1

* OTA-A with its CMFB held in phase 1 as in ota_ac
xo gpa gna gpb gnb op on cf sela selb vbn vcn vcp
+ gca1 gca1 gca2 gca2 gcb1 gcb1 gcb2 gcb2 vdda 0 ota k=1
xc op on cf vcm vbp vdda 0 0 vdda vdda 0 cmfb k=1
bh hh 0 v = v(vbp) + (v(op)+v(on))/2 - v(vcm)
rh hh cf 1meg

* The MDAC's capacitors carry no DC, so bfb closes the loop at DC with unity
* feedback on the active pair. The idle pair's gates sit at vcmi.
bfb fb 0 v = -(v(op) - v(on))
bpa gpa 0 v = v(vcmi) + v(act)*v(fb)/2
bna gna 0 v = v(vcmi) - v(act)*v(fb)/2
bpb gpb 0 v = v(vcmi) + (1 - v(act))*v(fb)/2
bnb gnb 0 v = v(vcmi) - (1 - v(act))*v(fb)/2

.control
set num_threads=1
echo "pair input_v output_v output_cm_v" > ota_offset.txt

op
let input = v(gpa) - v(gna)
let output = v(op) - v(on)
let common = (v(op) + v(on))/2
echo "a $&input $&output $&common" >> ota_offset.txt

alter vsela dc = 0
alter vselb dc = $&vddc
alter vact dc = 0
op
let input = v(gpb) - v(gnb)
let output = v(op) - v(on)
let common = (v(op) + v(on))/2
echo "b $&input $&output $&common" >> ota_offset.txt
.endc
.end
