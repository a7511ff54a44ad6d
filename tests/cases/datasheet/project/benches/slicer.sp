* slicer: offset on a ramp
Xslicer vdd 0 inp inn clk q fielo_slicer
.end
