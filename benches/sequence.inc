* feedback codes and acquisition count, set once at the typical corner; make passes the same values to every
* build of the sequencer (co-simulation, logic bench, flow)
.param code_622=4 code_155=1 n_acq=10
