# Fresh tables: one edge a transient against two

Written by `scripts/compare_models.py`. Before: `jiwear characterise --kit kits/sky130hd.toml --corner tt --workers 4` with the build of commit be7b531 (both edges in one transient, 5 ps maximum step). After: the same command with the build of the commit that adds this file (each edge alone from its DC state, 2.5 ps maximum step). The two load axes end 0.002% apart, so points are shared where slew and load agree within 0.01% (`--tolerance 1e-4`). Each row is the largest change, after minus before, of one Liberty table (the slowest side state) over the shared points, and it sums the history effect, the smaller time step and the 0.002% load difference. No BTI shift enters these tables; the BTI model's D, s and time constants come from a high-k 45 nm study, are not calibrated for sky130, and the model has no temperature term.

| cell | arc | quantity | shared points | largest change (ps) | (%) | at slew (ps) | at load (fF) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__nand3_2 | A to Y | cell_rise | 120 | +0.172 | +0.24 | 10.0 | 11.80 |
| sky130_fd_sc_hd__nand3_2 | A to Y | rise_transition | 120 | -0.268 | -0.94 | 53.1 | 0.97 |
| sky130_fd_sc_hd__nand3_2 | A to Y | cell_fall | 120 | +0.125 | +0.18 | 10.0 | 11.80 |
| sky130_fd_sc_hd__nand3_2 | A to Y | fall_transition | 120 | -0.293 | -0.72 | 122.5 | 0.50 |
| sky130_fd_sc_hd__nand3_2 | B to Y | cell_rise | 120 | +0.214 | +0.02 | 10.0 | 278.41 |
| sky130_fd_sc_hd__nand3_2 | B to Y | rise_transition | 120 | -0.270 | -0.81 | 53.1 | 0.50 |
| sky130_fd_sc_hd__nand3_2 | B to Y | cell_fall | 120 | +0.080 | +0.20 | 10.0 | 0.97 |
| sky130_fd_sc_hd__nand3_2 | B to Y | fall_transition | 120 | -0.196 | -0.48 | 122.5 | 1.43 |
| sky130_fd_sc_hd__nand3_2 | C to Y | cell_rise | 120 | +0.310 | +0.64 | 10.0 | 0.97 |
| sky130_fd_sc_hd__nand3_2 | C to Y | rise_transition | 120 | -0.211 | -0.44 | 122.5 | 0.50 |
| sky130_fd_sc_hd__nand3_2 | C to Y | cell_fall | 120 | +0.120 | +0.26 | 10.0 | 1.43 |
| sky130_fd_sc_hd__nand3_2 | C to Y | fall_transition | 120 | -0.176 | -0.51 | 122.5 | 0.97 |
| sky130_fd_sc_hd__o21ai_1 | A1 to Y | cell_rise | 144 | +3.762 | +1.29 | 650.7 | 0.50 |
| sky130_fd_sc_hd__o21ai_1 | A1 to Y | rise_transition | 144 | -2.845 | -1.83 | 863.1 | 0.50 |
| sky130_fd_sc_hd__o21ai_1 | A1 to Y | cell_fall | 144 | +0.119 | +0.34 | 10.0 | 0.50 |
| sky130_fd_sc_hd__o21ai_1 | A1 to Y | fall_transition | 144 | -0.261 | -0.74 | 122.5 | 1.14 |
| sky130_fd_sc_hd__o21ai_1 | A2 to Y | cell_rise | 144 | +0.308 | +0.30 | 10.0 | 1.86 |
| sky130_fd_sc_hd__o21ai_1 | A2 to Y | rise_transition | 144 | -0.104 | -0.11 | 202.4 | 0.82 |
| sky130_fd_sc_hd__o21ai_1 | A2 to Y | cell_fall | 144 | +0.041 | +0.02 | 23.1 | 30.37 |
| sky130_fd_sc_hd__o21ai_1 | A2 to Y | fall_transition | 144 | -0.317 | -1.70 | 53.1 | 0.50 |
| sky130_fd_sc_hd__o21ai_1 | B1 to Y | cell_rise | 144 | +0.836 | +0.24 | 1500.0 | 0.50 |
| sky130_fd_sc_hd__o21ai_1 | B1 to Y | rise_transition | 144 | +9.002 | +3.43 | 1500.0 | 0.50 |
| sky130_fd_sc_hd__o21ai_1 | B1 to Y | cell_fall | 144 | +0.145 | +0.50 | 10.0 | 0.82 |
| sky130_fd_sc_hd__o21ai_1 | B1 to Y | fall_transition | 144 | -0.315 | -0.85 | 122.5 | 0.50 |
