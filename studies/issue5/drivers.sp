.subckt inverter in out vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends inverter

* Two inverters keep the rail polarity. The last stage has its own supply pin
* so the energy benches can count it apart from the first stage.
.subckt rail in out vdd vlast vss
X1 in mid vdd vss inverter
X2 mid out vlast vss inverter
.ends rail
