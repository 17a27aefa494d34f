askrx sequencer wake from cell SPICE on its switched rail, no carrier
.include $ROOT/spice/askrx_core.spice
.include $ROOT/spice/askrx_top.spice
.include $ROOT/build/seq/askrx_seq.spice

.param t_clock=500n t_en=0.26u t_stop=7u

.include $ROOT/benches/pins_at_rest.spice

X1 rf en clk sc0 sc1 sc2 sc3 ir0 ir1 rearm data data_b ready vdd 0 askrx_top

.include $ROOT/benches/powerdown_top.spice

.csparam clock_period={t_clock} enable_at={t_en} half_vdd={vdd/2}

* A 0.2 ns cap took about 7 minutes a corner in CI. A 0.5 ns cap, with minbreak as on the
* carrier benches, gives the same window, order and t_ready at every corner in under half that.
* At 1 and 2 ns the step collapsed at clk at one corner or another (doc/failure_seq_wake_step.md).
.option minbreak=1e-14
.tran 1n {t_stop} 0 0.5n
.control
save v(ready) v(x1.rst2) v(x1.rst1)
run

* window length and release order
* Clock edge k rises at k periods, so each release is counted in whole cycles. The
* synchroniser takes two edges, then the window runs settle_cycles + 1 cycles.
meas tran t_ready when v(ready)=$&half_vdd rise=1
meas tran t_rst2 when v(x1.rst2)=$&half_vdd fall=1
meas tran t_rst1 when v(x1.rst1)=$&half_vdd fall=1
let rst2_edge = floor(t_rst2/clock_period + 0.5)
let rst1_edge = floor(t_rst1/clock_period + 0.5)
let ready_edge = floor(t_ready/clock_period + 0.5)
let window_cycles = rst2_edge - 2
let early_to = t_rst1 - clock_period/2
meas tran ready_early max v(ready) from=$&enable_at to=$&early_to
let order_ok = 0
if rst1_edge eq rst2_edge + 1
  if ready_edge eq rst1_edge
    if ready_early lt half_vdd
      let order_ok = 1
    end
  end
end
print window_cycles
print order_ok
.endc
.end
