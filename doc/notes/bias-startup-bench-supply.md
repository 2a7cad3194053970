# Start-up bench began at full supply

The supply in benches/startup.sp carries a dc value for the expected-current operating point and a PWL ramp for the transient. ngspice then also used the dc value for the transient's initial point, so the run began at full supply and stepped down to 0 V at the first time point.

We now clear the dc value with `alter vdd dc = 0` after the operating point. The bench stops with an error unless avdd is exactly 0 V at the first time point.
