"""jamix measurement code: reading ngspice data, the gain fit, the settle measure,
the post scripts of the stack and start-up benches, and the trim command.

Run from the project's root as ``python3 -m analysis.NAME``. Only numpy is needed.
Every measure raises MeasureError (and every command exits non-zero) on input it
cannot measure: a check that can't run fails.
"""
