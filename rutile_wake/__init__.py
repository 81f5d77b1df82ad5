"""rutile_wake: measurements on the regulator's ngspice benches.

readers    reads the tables that ngspice's wrdata writes (wr_singlescale, wr_vecnames)
loop       phase margin, gain margin and unity frequency of a loop gain T(f)
transient  load-step undershoot and overshoot; enable-to-regulation timing
post       the command that the sign-off tool runs after a bench:
           python3 -m rutile_wake.post loop|step|wake [FILE]
drawing_rules  LU.b and wide-metal spacing measured on the drawn GDS
model_fit, model_bench   the model's fits, and the command bench `model`
seq_check, seq_bench     the sequencer's checker, and the command bench `seq_tb`
flow_report    the figures of the sequencer's OpenROAD flow
spice      ngspice runs of the command benches (.spiceinit, batch run, error lines)

Every measurement raises MeasurementError on input it cannot judge; none guesses.
"""


class MeasurementError(ValueError):
    """Input that no figure can honestly be taken from (missing, garbled or out of range)."""


__all__ = ["MeasurementError"]
