"""Jarlo's phase-domain model: the filter, the sampled loop, settling and cold start, phase noise by source
and the reference spur (model/loop.py, model/coldstart.py, model/noise.py). model/step.py prints the
step response that the loop bench compares with the transistors; model/run.py is the model bench's
model step (bench/model/model.tcl)."""
