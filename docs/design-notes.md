# HESPER design notes

Each design failure met while building HESPER, with its cause and fix, and the measurements that set how the
benches run. Figures name the run that made them.

## Simulation cost of BSIM-CMG decks in ngspice (the cost that sets every deck's step)

Run: a scratch deck of 350 inverters (700 BSIM-CMG instances, nfin=2, l=42 nm, 0.3 fF a node) driven at 3.2 GHz,
tt models, ngspice-45, one thread, on this machine (8 cores, other runs idle or light).

| options | simulated | wall time | time points | delay of 20 stages |
|---|---|---|---|---|
| `.tran 1p`, default solver | 1 ns | 67 s | 1045 | - |
| `.tran 1p`, `.option klu` | 2 ns | 52 s | 2080 | 162.49 ps |
| `.tran 2p 2n 0 2p`, klu | 2 ns | 36 s | 1080 | 162.99 ps |
| `.tran 5p`, klu | 2 ns | 21 s | 480 | 166.07 ps |
| `.tran 10p`, klu, reltol=1e-4 | 2 ns | 16 s | 288 | 178.12 ps |

Findings: the cost is about 10 us per device instance per Newton iteration; KLU halves it against the default
sparse solver; the step is pinned at the .tran step (the BSIM-CMG OSDI devices give the truncation-error control
nothing to slow it at edges), so a larger step gives a systematic delay error (2.2% at 5 ps, 10% at 10 ps) and
trtol does not help. Consequences: every deck uses `.option klu` and a step of 1 to 2 ps, and device count is the
cost of the whole-DLL decks, so each block was given an instance budget.
