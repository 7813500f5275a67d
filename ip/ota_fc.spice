.subckt ota_fc vdd vss inp inn out ibias

* BIAS INPUT AND TAIL
XPD ibias ibias vdd vdd sg13_lv_pmos w=40u l=8u ng=10 as=13.6p ad=13.6p ps=86.8u pd=86.8u ; diode of 10 units of 4/8 um, so every unit carries ibias/10 (12 nA at code 8) and Gm puts 200 Hz near code 8; 32 um2 a unit for 1/f
XPT tail ibias vdd vdd sg13_lv_pmos w=48u l=8u ng=12 as=16.32p ad=16.32p ps=104.16u pd=104.16u ; tail, 12 units of 4/8 um (144 nA at code 8), so the calibrated code stays inside 0 to 15; its 1/f reaches the summing node, 2/4 um units gave 1.13 uV at fast_hot

* INPUT PAIR
* Wells sit at the tail node. A well at inp forward-biases the source junction, whose pA
* would load the sensor ladder. Fingers of 10 um width keep the net gate current out of the
* gate at every corner: 15 um fingers at L = 10 um reverse it at fast_hot.
XMN1 foldr inn tail tail sg13_lv_pmos w=40u l=15u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u ; 4 fingers of 10/15, 600 um2 for 1/f noise
XMP1 foldl inp tail tail sg13_lv_pmos w=40u l=15u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u ; 4 fingers of 10/15

* FOLDING SINKS
XNSL foldl vbn vss vss sg13_lv_nmos w=14u l=160u ng=7 as=4.76p ad=4.76p ps=32.76u pd=32.76u ; 7 units of 2/160 at 12 nA, gm/ID near 10; 2240 um2 halves their 1/f against 1/80 um units, which the 7-unit diode keeps fast
XNSR foldr vbn vss vss sg13_lv_nmos w=14u l=160u ng=7 as=4.76p ad=4.76p ps=32.76u pd=32.76u ; 7 units of 2/160

* CASCODES AND MIRROR
XNCL mirror vcn foldl vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 12 nA, weak inversion for low Vds
XNCR out vcn foldr vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 12 nA output cascode
XPCL mirror vcp topl vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 12 nA cascode
XPCR out vcp topr vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 12 nA output cascode
XPML topl mirror vdd vdd sg13_lv_pmos w=8u l=20u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u ; mirror, 2 fingers of 4/20, 160 um2 for 1/f
XPMR topr mirror vdd vdd sg13_lv_pmos w=8u l=20u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u ; mirror output

* CASCODE BIAS
* The folding sinks stand 12 nA above the pair's half of the tail, and the replica in the
* sensor takes a step of a few mV, so a sink that mismatch sets a few % low starves its cascode
* branch and the replica's output current stops following Gm. With one 2/4 um unit into one
* sink diode, a mismatch sample of the sign-off run had its right fold node at 0.44 V at code 8
* and calibrated to code 14. Seven units each cut the mismatch of vbn by sqrt(7) and drive vbn
* with 84 nA, so it follows a change of code within a trial although each sink unit is 2/160 um
* (doc/notes/sensor.md, "Fold margin").
XPB1 vbn ibias vdd vdd sg13_lv_pmos w=28u l=8u ng=7 as=9.52p ad=9.52p ps=60.76u pd=60.76u ; 7 units, 84 nA into a 1:1 sink diode, for the fold margin and a fast vbn (above)
XNB1 vbn vbn vss vss sg13_lv_nmos w=14u l=160u ng=7 as=4.76p ad=4.76p ps=32.76u pd=32.76u ; sink diode, 7 units of 2/160 um, 1:1 with each folding sink
XPB2 vcn ibias vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 12 nA for vcn, one bias unit
XNB2 vcn vcn ncm vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode replica
XNB3 ncm ncm vss vss sg13_lv_nmos w=2u l=160u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sink replica unit 2/160, sets fold node at one sink Vgs
XNB4 vcp vbn vss vss sg13_lv_nmos w=2u l=160u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 12 nA for vcp, one sink unit
XPB3 vcp vcp pcm vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode replica
XPB4 pcm vss vdd vdd sg13_lv_pmos w=0.15u l=100u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; triode drop near 0.15 V sets mirror Vds

.ends
