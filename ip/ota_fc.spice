.subckt ota_fc vdd vss inp inn out ibias

* BIAS INPUT AND TAIL
XPD ibias ibias vdd vdd sg13_lv_pmos w=20u l=4u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u ; diode of 10 units, so every unit carries ibias/10 (12 nA at code 8) and Gm puts 200 Hz near code 8
XPT tail ibias vdd vdd sg13_lv_pmos w=16u l=4u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u ; tail, 8 units (0.8 of ibias), Vdsat near 0.1 V for slow_cold

* INPUT PAIR
* Wells sit at the tail node. A well at inp forward-biases the source junction, whose pA
* would reach the summing node and the sensor ladder. The pair is kept at 2 um2 until
* the summing node has a DC path for gate current.
XMN1 foldr inn tail tail sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gm/ID 29, 2 um2 keeps the gate current near 0.1 pA
XMP1 foldl inp tail tail sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gm/ID 29, 2 um2 keeps the gate current near 0.1 pA

* FOLDING SINKS
XNSL foldl vbn vss vss sg13_lv_nmos w=2.5u l=40u ng=5 as=0.85p ad=0.85p ps=8.4u pd=8.4u ; 5 units of 12 nA, gm/ID near 10 for low noise, 5 fingers
XNSR foldr vbn vss vss sg13_lv_nmos w=2.5u l=40u ng=5 as=0.85p ad=0.85p ps=8.4u pd=8.4u ; sink unit, 5 fingers

* CASCODES AND MIRROR
XNCL mirror vcn foldl vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 12 nA, weak inversion for low Vds
XNCR out vcn foldr vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 12 nA output cascode
XPCL mirror vcp topl vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 12 nA cascode
XPCR out vcp topr vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 12 nA output cascode
XPML topl mirror vdd vdd sg13_lv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror, gm/ID near 15, 40 um2 for 1/f
XPMR topr mirror vdd vdd sg13_lv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror output

* CASCODE BIAS
XPB1 vbn ibias vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 12 nA into the sink diode
XNB1 vbn vbn vss vss sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sink diode unit
XPB2 vcn ibias vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 12 nA for vcn
XNB2 vcn vcn ncm vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode replica
XNB3 ncm ncm vss vss sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sink replica, sets fold node at one sink Vgs
XNB4 vcp vbn vss vss sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 12 nA for vcp
XPB3 vcp vcp pcm vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode replica
XPB4 pcm vss vdd vdd sg13_lv_pmos w=0.15u l=100u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; triode drop near 0.15 V sets mirror Vds

* WIRE LOADS
XW1 tail vdd cparasitic c=5f
XW2 foldl vss cparasitic c=3f
XW3 foldr vss cparasitic c=3f
XW4 mirror vss cparasitic c=3f
XW5 out vss cparasitic c=5f
XW6 ibias vdd cparasitic c=5f
XW7 vbn vss cparasitic c=3f
XW8 vcn vss cparasitic c=2f
XW9 vcp vss cparasitic c=2f
XW10 inn vss cparasitic c=3f
XW11 inp vss cparasitic c=3f
.ends
