.subckt ota_fc vdd vss inp inn out ibias

* BIAS INPUT AND TAIL
XPD ibias ibias vdd vdd sg13_lv_pmos w=20u l=4u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u ; diode of 10 units, so every unit carries ibias/10 (12 nA at code 8) and Gm puts 200 Hz near code 8
XPT tail ibias vdd vdd sg13_lv_pmos w=24u l=4u ng=12 as=8.16p ad=8.16p ps=56.16u pd=56.16u ; tail, 12 units (144 nA at code 8), so the calibrated code stays inside 0 to 15 with the larger effective load

* INPUT PAIR
* Wells sit at the tail node. A well at inp forward-biases the source junction, whose pA
* would load the sensor ladder. Fingers of 10 um width keep the net gate current out of the
* gate at every corner: 15 um fingers at L = 10 um reverse it at fast_hot.
XMN1 foldr inn tail tail sg13_lv_pmos w=40u l=15u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u ; 4 fingers of 10/15, 600 um2 for 1/f noise
XMP1 foldl inp tail tail sg13_lv_pmos w=40u l=15u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u ; 4 fingers of 10/15

* FOLDING SINKS
XNSL foldl vbn vss vss sg13_lv_nmos w=7u l=80u ng=7 as=2.38p ad=2.38p ps=18.76u pd=18.76u ; 7 units of 1/80 at 12 nA, gm/ID near 10 and 560 um2 for low noise
XNSR foldr vbn vss vss sg13_lv_nmos w=7u l=80u ng=7 as=2.38p ad=2.38p ps=18.76u pd=18.76u ; 7 units of 1/80

* CASCODES AND MIRROR
XNCL mirror vcn foldl vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 12 nA, weak inversion for low Vds
XNCR out vcn foldr vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 12 nA output cascode
XPCL mirror vcp topl vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 12 nA cascode
XPCR out vcp topr vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 12 nA output cascode
XPML topl mirror vdd vdd sg13_lv_pmos w=8u l=20u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u ; mirror, 2 fingers of 4/20, 160 um2 for 1/f
XPMR topr mirror vdd vdd sg13_lv_pmos w=8u l=20u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u ; mirror output

* CASCODE BIAS
XPB1 vbn ibias vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 12 nA into the sink diode
XNB1 vbn vbn vss vss sg13_lv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sink diode unit
XPB2 vcn ibias vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 12 nA for vcn
XNB2 vcn vcn ncm vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode replica
XNB3 ncm ncm vss vss sg13_lv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sink replica, sets fold node at one sink Vgs
XNB4 vcp vbn vss vss sg13_lv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 12 nA for vcp
XPB3 vcp vcp pcm vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode replica
XPB4 pcm vss vdd vdd sg13_lv_pmos w=0.15u l=100u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; triode drop near 0.15 V sets mirror Vds

.ends
