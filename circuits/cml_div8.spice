* CML divide-by-8 with a CMOS output for the logic clock
.subckt cml_div8 inp inn clk_logic vbn vdda vddl vss

* three CML halvings
xhalf1 inp inn halfp halfn vbn vdda vss cml_div2
xhalf2 halfp halfn quarterp quartern vbn vdda vss cml_div2
xhalf3 quarterp quartern eighthp eighthn vbn vdda vss cml_div2

* logic clock
xout eighthp eighthn clk_logic vbn vdda vddl vss div_output
.ends cml_div8
