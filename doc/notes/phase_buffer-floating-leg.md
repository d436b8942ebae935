# phase_buffer: floating node in a disabled leg

Switching a leg between its mirror device and the rail left the node between them floating while the leg was off. That node charged through the mirror over several nanoseconds, and the duty cycle at code 0 moved by 0.4% between the third and the seventh cycle (single-code version of the block bench, tt, 1.8 V, 27 C). Each leg is now switched at its gate, which is tied to the bias through a pass device when enabled and to the rail when not, so the result no longer depends on how long the bench runs.
