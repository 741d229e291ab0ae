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

* Where gmin and source stepping both fail, ngspice falls back to a transient
* operating point, which by default starts with every source at its full
* value. On one wake-up sample at ss_cold (code 0, maximum gain) that
* transient stopped at once with "timestep too small", with the restart
* guard's 2 pF from okcm to vdd or to vss, and finished with the capacitor
* shorted. With the supplies ramped over 10 us, as at power-up, it finished
* with the capacitor to vdd or to vss, and the chain's output at 100 kHz agreed
* with the shorted case to 6 digits (design notes, Section 3.8). The other
* figures are ngspice's defaults: first iteration, gmin and source stepping
* on, 100 ns step, 10 us run.
.control
optran 1 1 1 100n 10u 10u
.endc
