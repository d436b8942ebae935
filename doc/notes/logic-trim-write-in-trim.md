# Trim write during the trim search was taken and then lost

A write to a balance or common register in TRIM was accepted without `bad_write`, but the search module took writes only while it was idle, so the value was dropped, or was overwritten by the search if the pair had not been reached yet. The register block now refuses a trim write whenever the state is TRIM, so the host sees `bad_write`, and takes it again in READY. The case `trim_write_in_trim` writes pair 0 as the search starts and pair 3 during pair 0's search, and fails on the former RTL with `bad_write` clear.
