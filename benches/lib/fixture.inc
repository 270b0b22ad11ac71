* converter with bench sources and counter-input loads
vavdd avdd 0 {vdd}
.include converter.inc
.include loads.inc
