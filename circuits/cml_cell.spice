* CML delay cell, constant-swing PMOS loads
.subckt cml_cell inp inn outp outn vtail vpl vdda vss

* switching pair
* Self-heating is off because the VBIC thermal node went to NaN in the ff_cold operating point.
* At 250 uA the device would warm by about 2 K.
xq1 outn inp tail vss npn13G2 Nx=1 le=0.9u selft=0    $ Nx=1 and the kit's drawn cell, 100 to 250 uA sits well below ikf (2.25 mA)
xq2 outp inn tail vss npn13G2 Nx=1 le=0.9u selft=0    $ matched to xq1

* tail
xtail tail vtail vss vss sg13_hv_nmos w=10u l=0.5u ng=2    $ tail unit, mirrors the V-to-I diode

* loads
* The rppd beside each PMOS keeps the load close to a resistor at low current, where the PMOS alone
* runs near saturation and the cell gets faster than 1/I.
xload1 outp vpl vdda vdda sg13_hv_pmos w=20u l=0.4u ng=4    $ shortest hv PMOS, vpl still 0.3 V at 360 uA at ss_hot
xload2 outn vpl vdda vdda sg13_hv_pmos w=20u l=0.4u ng=4    $ matched to xload1
xshunt1 vdda outp vss rppd w=1u l=22u    $ 5.8 kohm, 52 uA of the 100 to 250 uA at 300 mV
xshunt2 vdda outn vss rppd w=1u l=22u    $ matched to xshunt1

* delay trim
* The trim gave up about 3 fF when the load grew from 12u/0.45u to 20u/0.4u, so the delay against
* current stays where the V-to-I and the vpre replica were sized at tt and ff_cold.
xcap1 outp vdda cap_cmim w=3.15u l=3.2u    $ sets 62.5 ps at 150 uA with the next cell and a converter input
xcap2 outn vdda cap_cmim w=3.15u l=3.2u    $ matched to xcap1

.ends cml_cell
