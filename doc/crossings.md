# rt16x16 crossing runs

The sign-off corners pair the slow process with high temperature and the fast process with low temperature. The crossings that they leave out were run once outside CI on the schematic netlists, with the whole-macro benches and the bitcell and sense-idle benches. Each run was `signoff sim signoff/rt16x16.toml func rw snm sense_idle --corner C --at ... --samples 0` on the design of the sign-off run in the README.

The results are given in the table below. Every crossing writes and reads the function pattern with no error, and every figure meets its limit.

| Crossing                | func errors | tacc worst (ns) | dv_se least (mV) | dv_se greatest (mV) | rsnm (mV) | sense-node droop (mV) |
|-------------------------|-------------|-----------------|------------------|---------------------|-----------|-----------------------|
| ss at 0 C, 1.62 V       | 0           | 2.32            | 889              | 896                 | 397       | 0.22                  |
| ff at 85 C, 1.62 V      | 0           | 1.54            | 869              | 902                 | 315       | 0.35                  |
| sf at 0 C, 1.62 V       | 0           | 2.02            | 1159             | 1267                | 304       | 0.34                  |
| fs at 85 C, 1.62 V      | 0           | 1.83            | 648              | 649                 | 404       | 0.04                  |

Note that ss is slower at 0 C than at 85 C (2.32 ns against 2.21 ns), because the kit's threshold voltages rise more in the cold than the mobility gains at 1.62 V. The largest and smallest differentials over the sign-off corners and these crossings together are 1267 mV (sf at 0 C) and 648 mV (fs at 85 C), a ratio of 1.96, still under the limit of 2.2.

The crossing of passive corners against transistor corners has not been run, and stands in signoff/pending. The macro's only passives are the estimated wire loads, which are ideal capacitors that no corner moves.
