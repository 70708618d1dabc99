* kadlim_rssi
.subckt kadlim_rssi vdd vss isum rssi vbn vbnc

* ISUM DIODE AND QUARTER COPY
Xmdio isum isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ lvt and wide keep isum at 0.82 V at 12 uA, 1.6 V, ss, -40 C; L=2 for matching
Xmcopy load isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ quarter of the diode width, same L

* LOAD AND RIPPLE FILTER
Xrload1 load rmid1 vss sky130_fd_pr__res_high_po w=0.35 l=60 $ four in series, 243k in all, 0.34 V for isum 6 to 12 uA
Xrload2 rmid1 rmid2 vss sky130_fd_pr__res_high_po w=0.35 l=60
Xrload3 rmid2 rmid3 vss sky130_fd_pr__res_high_po w=0.35 l=60
Xrload4 rmid3 vss vss sky130_fd_pr__res_high_po w=0.35 l=60
Xcfilt load vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF, 0.31 us with the load, ripple under 5 mV

* FOLLOWER BIAS
Xmsink ncasc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same size as the bias sink, 1 uA
Xmcasc pref vbnc ncasc vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same size as the bias cascode
Xmpref pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L of 2 holds the source in weak inversion
Xmpsrc rssi pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1, saturated down to 0.15 V of headroom

* PMOS FOLLOWER
Xmfol vss load rssi rssi sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low Vsg leaves 0.3 V for the source at 1.6 V; own well removes body effect
.ends
