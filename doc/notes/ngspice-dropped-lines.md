# ngspice runs past lines it drops

ngspice-45 reads past some lines it cannot use, then exits 0 and prints its figures. An instance line with too few fields prints "is not a valid resistor instance line, ignored!", and a model parameter that the device does not have prints "unrecognized parameter (name) - ignored". An `.ic` or `.nodeset` on a node that does not exist prints "IC on non-existent node - name, ignored" and is dropped. This also happens on a subcircuit's port, because `v(x1.out)` does not exist when `out` is a port of `x1` (the node takes the name of the net outside). A ring kick or a vctl preset on a node that an extracted ring names differently would therefore vanish, and the ring would start from its operating point. A command that ngspice lacks in a `.control` block, such as `ic` or `nodeset`, prints "no such command available in ngspice" and is skipped.

`eggtap/ngspice.py` now fails a run on every line that says ignored, on every IC or nodeset warning, on a missing control command and on a vector that is not available, and names up to three such lines. Each form has a deck of a few lines in `tests/cases/ngspice/`, beside a clean deck whose initial condition on an inner node must hold, and `tests/test_ngspice.py` runs them through the wrapper.

The osc bench at typical (`signoff sim signoff/eggtap.toml osc --corner typical --samples 0`, the code of commit 8793bfa) passed with the screen and gave the README's range and overlap figures. Every deck that the pump, duty, loop and model benches build was also run for 50 ps at typical through the wrapper: the pump's charge and filter resistor decks, the loop deck, the whole chip, the loop deck started from its own initial solution as nodesets, the settling deck, the detector and duty curve decks, and the model's filter, PFD, divider and lag decks. None printed such a line. Those benches' whole transients have not run with the screen yet.
