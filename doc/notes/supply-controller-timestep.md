# Controller cells stop at a clock edge

The first transistor-level run of the synthesised controller in the supply bench stopped at 6 us with "timestep too
small, trouble with node clk", at a rising clock edge, with `method=gear reltol=1e-4`. With `reltol=1e-3` it stopped
at 8 us, and with `method=trap` as well (runs of `enkib/supply.py`'s controller deck in build/bench, 2026-12-23).

Cause: the clock input drives the 24 flip-flops of the controller directly, and at an edge some of them switch while
the clock node is still moving. Newton iteration then fails with the default gmin of 1e-12.

Fix: the controller deck sets `gmin=1e-14`. It then runs through with `reltol=1e-4`, in about 100 s for 10 us of
simulated time, so the bench simulates 30 us: reset, the search, and the ten tracking cycles that are averaged.
