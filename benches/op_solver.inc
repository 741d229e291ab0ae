* ----------------------------------------------------------------------------
* op_solver.inc : solver options for the chain's many operating points
* ----------------------------------------------------------------------------
* Each AC analysis of the chain needs its own operating point, which plain
* Newton does not reach. KLU with source stepping takes about half the time
* of the default solver's gmin stepping. rshunt (1 Tohm from every node) gives
* the floating plates of the off capacitor bits the DC path that KLU needs;
* without it KLU reported a singular matrix there.

.option klu rshunt=1e12 gminsteps=0
