# Design failures

Each entry is a failure met while the circuit was built, with its cause and the fix that went in.

## Measurement

### The ideal loop at 0.25 FS does not repeat every eight cycles

The first bit-pattern check of the whole-modulator bench compared each bit with the one eight cycles earlier and failed on the ideal loop itself. At x = 0.25 every state is a multiple of 0.25 FS, so v2 lands exactly on zero and the comparator's tie decides. The ideal loop then runs a 16-cycle pattern with ten ones. Both ways of breaking the tie give five ones in every block of eight bits counted from the start of the window, so the bench now counts the blocks that do not (blocks_off).
