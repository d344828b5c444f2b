# Design failures

Each entry gives what broke, its cause and its fix.

## Behavioural loop locked at the wrong control voltage
The event-driven loop (benches/design/loop_behavioural.spice) settled at 1.096 V instead of the 1.242 V lock point. Its oscillator's frequency table ran from 0.5 V to 2.0 V, and the linear law gave a negative frequency at 0.5 V, so the interpolated gain was wrong everywhere. The table now spans 1.0 V to 1.5 V, inside the control window.

## Divider edges before the first reference edge
In the same deck the first divider edges came before the reference had started, so the PFD held dn high and pulled vctrl down by 90 mV in 20 ns before the loop ever saw a reference edge. The reference now starts 1 ns before the first divider edge. The transistor loop bench does the same in two passes: it finds the first divider edge with the reference held low, then starts the reference 1 ns ahead of it.
