Release run
===========

``signoff run signoff/loupe_lock.toml --release`` runs every check of the sign-off and, besides
the two planted faults that every landing runs, the two whose reruns are too long for CI (the
flow's reference period in ns and the filter's C1 a decade low, each marked ``release = true``
in the configuration).

The last release run was made on a clean clone of a96178c, with the venv of its
``requirements.txt``, an empty HOME and the run held to five cores (``taskset -c 2-6``). It
ended SIGNOFF PASS in 3043 s of wall time: 50 of 50 spec items in 2309 s, 2 of 2 lock items, and
4 of 4 faults in 734 s. Each fault was caught by the row it is aimed at.

===============================  ===========================  =====================================
planted fault                    caught by                    figure in the faulted copy
===============================  ===========================  =====================================
replica up switch with four      pump_mismatch_low_passives   67.9 % at ss, R and C at -20 %
fins                                                          (at most 2)
lock detector without its        logic_bench                  1 failure (case count_backstop)
running sum
flow's reference period in ns    logic_setup                  -2.50 ns (at least 0)
filter's C1 a decade low         phase_margin                 19.1 deg at ff, 19.1 to 25.1 over
                                                              the corners (at least 50)
===============================  ===========================  =====================================

Its figures equal those of the clean-clone CI run of the same commit (README, Results). The
verdict judges the rows of the limits file only. ``signoff/pending`` still holds the parts that
no sign-off item judges yet: the datasheet, the controller's RTL inside the loop bench's
settling run, the passive crossings of three deck benches (a tool limit, run by hand) and the
missed stretch rows. So this pass is not yet a release of the IP.
