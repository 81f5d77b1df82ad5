"""rutile_wake: measurements on the regulator's ngspice benches.

readers    reads the tables that ngspice's wrdata writes (wr_singlescale, wr_vecnames)
loop       phase margin, gain margin and unity frequency of a loop gain T(f)
transient  load-step undershoot and overshoot; enable-to-regulation timing
post       the command that the sign-off tool runs after a bench:
           python3 -m rutile_wake.post loop|step|wake [FILE]

Every measurement raises MeasurementError on input it cannot judge; none guesses.
"""


class MeasurementError(ValueError):
    """Input that no figure can honestly be taken from (missing, garbled or out of range)."""


__all__ = ["MeasurementError"]
