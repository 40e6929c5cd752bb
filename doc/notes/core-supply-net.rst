Converter bench: core supply cut off from its source
====================================================

In the first converter runs, every node of the core read NaN or the operating point failed. The expanded netlist (``listing e``) showed that the core's devices were connected to a node named ``{vdd}``, not to the net ``vdd`` that the bench's supply drives. ngspice did this to the net ``vdd`` on the call of kayo_core, which has 101 nodes, at the place where the sign-off tool defines a parameter ``vdd``. The same net name on the 13-node slice calls of the other benches was not changed.

The converter bench now names the core's supply net ``vdda``. The expanded netlist then connects every device to it, and no node name carries braces.
