* conveyor alone
vdd avdd 0 {vdd}
xconveyor y x zp zp zn ibias avdd 0 moccii
.end
