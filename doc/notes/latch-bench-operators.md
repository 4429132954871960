# Comparisons in the latch bench

In ngspice's control language `>` and `<` redirect output, even inside `let`, so `let decision = decided > half` copies `decided` into `decision` and writes a file named `half` into the run folder. The first latch bench counted eight of 16 decisions wrong at typical although every decision was right. `vector(21)` also holds 0 to 20, not zeros, so the table of expected decisions was wrong as well. The bench now compares with `gt`, `lt` and `ne` and builds its tables from `vector(21)*0`.
