.subckt brovik avdd dvdd vss en ibias clk32k trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ ring_a ring_b clk_ref en_n

* bias and clocks
xbias ibias en vbn vbp vtop vcp vcn vg vrep avdd vss bias
xclk clk32k en phi1b phi2b hold avdd vss clkgen

* amplifier with the magfet sinks, its divider and common-mode feedback
xmag d1 d2 vg vss magfet
xmop outp outn inp inn nullp nulln d1 d2 cmfb_ctl vtop vcp vcn vbn en avdd vss mop
xdiv outp outn inp inn vss divider
xcmfb outp outn cmfb_ctl vrep vtop phi1b phi2b avdd vss cmfb

* offset null, raising the code raises f_a - f_b
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 en nullp nulln vbn avdd vss trim_dac

* rings leave reset when the common-mode feedback starts
xrings outp outn hold ring_a ring_b avdd dvdd vss ring_pair

* reference and enable into the counter domain, each inverts
xshift_clk clk32k clk_ref dvdd vss shifter
xshift_en en en_n dvdd vss shifter

.ends
