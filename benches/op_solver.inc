* ----------------------------------------------------------------------------
* op_solver.inc : solver options for the chain's many operating points
* ----------------------------------------------------------------------------
* Each AC analysis of the chain needs its own operating point, which plain
* Newton does not reach, so each falls back to gmin stepping. KLU takes 7 to
* 22 % off each one. rshunt (1 Tohm from every node) gives the floating
* plates of the off capacitor bits the DC path that KLU needs; without it
* KLU reported a singular matrix there. Source stepping in place of gmin
* stepping was faster when it worked, but failed on 3 to 11 operating points
* of a run and fell back to a transient operating point.

.option klu rshunt=1e12
