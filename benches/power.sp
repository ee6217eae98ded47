antslicer supply current at 1.25 GHz, test mode off
.param code = 0
.include $ROOT/benches/power.inc
