# Start-up reference copy kicked off by its own supply step

## Cause

The `startup` testbench compares the ramped bias with a second copy on a steady supply, started by `.ic` near its running point under `uic`. In one version the supply node of that copy was not in the `.ic` list. Under `uic` it then started at 0 V and stepped to vdd in the first time step, and the step coupled through the gate capacitance of the PMOS mirror and threw the copy into its zero-current state at -40 C. With the start-up device in place the copy restarted and the ratio still read 1.00. With the start-up device disabled the reference read about 20 pA, so the testbench voided the ratio for a reason other than the one under test.

## Fix

The supply node of the reference copy is set to vdd in the `.ic` list. The reference then holds its running point at every locked corner and at both temperature ends, also with the start-up device disabled.
