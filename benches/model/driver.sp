* driver output resistance, each output 10 mV off its rail
* ==============================================================================
* driver.sp  --  driver output resistance for the model
* ==============================================================================
.include "@header@"
.include "@netlist@"
.include "@top@"
.include "@stdcells@"
.option method=gear reltol=1e-4

.param tbridge=@tbridge@
vsup     vdd      0        @vdd@
vinp     inp      0        @vdd@
vinn     inn      0        0
xdriver  inp      inn      drvp     drvn     vdd      0        driver
vhigh    drvp     0        @vhigh@
vlow     drvn     0        0.01

.control
op
let high = i(vhigh)
let low = i(vlow)
echo driver_current $&high $&low
.endc
.end
