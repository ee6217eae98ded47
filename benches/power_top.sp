antslicer supply current at 1.25 GHz, test mode off, ring's top code set
.param code = 31
.include $ROOT/benches/power.inc
