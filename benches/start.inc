* START
* ngspice starts every npn13G2 at its critical junction voltage, and from there gmin stepping can
* turn back at a fold and lose the operating point. A power-up transient from rest reaches the
* circuit's one solution, so every later analysis runs on a copy of the deck that holds the end of
* that transient as nodesets (start.sp). The current circuit must hold no nodesets, since ngspice
* takes them as the initial state of a uic transient, so a second start first loads the plain copy
* (power.sp). The deck sets root to the project's folder, and signoff runs every deck as run.sp.
* Steps are held to 1 ns. ngspice's own limit over the 10 ns saved would be 0.2 ns, three times
* slower, and 10 ns steps lost the power-up of the schematic view at ss_hot.
tran 1n 1u 0.99u 1n uic
write start.raw
shell python3 $root/molvga/start.py start.raw run.sp start.sp power.sp
source start.sp
setplot const
