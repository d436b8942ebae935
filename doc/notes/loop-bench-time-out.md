# Loop bench time-out

The loop bench's time-out was 240 minutes, set so that `make lock-full` could run the 130-cycle whole-deck form through the same bench, so a hung run in CI would have held CI for four hours.

The whole-deck run is now a bench of its own, `loop_full` in `signoff/eggtap.toml` (`python3 benches/loop.py --full`), with a time-out of 240 minutes. No row names its figures, and `signoff run` runs a bench only for the rows that name it (in the CI runs the phases bench, whose rows all take mismatch samples, ran for its samples only), so CI never starts it. `make lock-full` runs it through `signoff sim` and plots it, and because no row judges it, the script prints its lock figure for you to hold against the lock row.

The loop bench that CI runs has 25 minutes. Its longest CI run so far took 1259 s at fast (CI run of commit 60630bf). Outside CI the same bench at fast (`signoff sim signoff/eggtap.toml loop --corner fast --samples 0`) took 1571 s on commit d4a2132 while the load average stood at 9 to 14 on the eight cores, and 848 s on commit ca52971 with the load average at 2.5 to 7 (the note on the loop deck).
