* whole filter
vdd avdd 0 {vdd}
xdut avdd 0 iin iout agnd trim4 trim3 trim2 trim1 trim0 hammer_pole
xcode trim4 trim3 trim2 trim1 trim0 avdd 0 code_pins code=16
.end
