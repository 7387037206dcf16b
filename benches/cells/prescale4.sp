* prescaler divide ratio at 400 and 200 MHz, from both start states
.include corner.spice
.include cells.spice
.param period=2.5n start=0
.csparam vlmid={vlogic/2}

vddl vddl 0 {vlogic}

* Q from a VDDL gate, logic clock load
vsource source 0 pulse(0 {vlogic} 0.3n 40p 40p {period/2-40p} {period})
xdrive q source vddl 0 sg13g2_inv_1
xdut q clk_pre vddl 0 prescale4
cload clk_pre 0 20f

* There is no reset, so both dynamic outputs are forced to each level in turn at time zero.
.ic v(xdut.half)={start*vlogic} v(xdut.quarter)={start*vlogic}

.control
foreach p 2.5n 5n
  foreach s 0 1
    alterparam period = $p
    alterparam start = $s
    reset
    tran 2p 110n
    let start_edge = -1
    let stop_edge = -1
    let high_end = -1
    let cycle_q = -1
    meas tran start_edge when v(clk_pre)=$&vlmid rise=2
    meas tran stop_edge when v(clk_pre)=$&vlmid rise=4
    meas tran high_end when v(clk_pre)=$&vlmid fall=1 td=$&start_edge
    meas tran cycle_q trig v(q) val=$&vlmid rise=1 targ v(q) val=$&vlmid rise=2
    let ratio = (stop_edge-start_edge)/2/cycle_q
    let duty = (high_end-start_edge)/((stop_edge-start_edge)/2)
    let first_ns = start_edge*1e9
    echo "row period $p start $s ratio $&ratio duty $&duty second_rise_ns $&first_ns"
  end
end
.endc
.end
