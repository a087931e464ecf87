Design failures
===============

Each entry gives what failed, why, and what was changed. Attempts at a limit that is
still missed are recorded under that limit.

