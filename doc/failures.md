# Design failures

Each entry gives what failed, its cause and the fix.

## Behavioural loop: select window released 200 ps early
The first closed loop on behavioural stand-ins never held the ring during the align step: msel fell 200 ps after it rose, with the ring still stopped. The stand-in flip-flops had no output delay given, and XSPICE digital models default to 1 ns, so the forced window arrived a nanosecond late and out of step with the taps. Every XSPICE flip-flop of the stand-ins now sets rise_delay and fall_delay to 1 ps.

## Behavioural loop: detector stuck at its operating point
The operating point of the first behavioural loop did not converge. The stand-in detector's disable drove the flip-flops' set inputs, so both outputs were high, their AND reset them, and the event loop had no stable state. pfd_en now joins the reset path through an OR gate, and the set inputs are tied low.
