# Strobe cells off their crossings in the noise testbench

## What failed

The first strobe noise testbench held copies of the clock receiver, the divider, the quadrant
mux and the mixer in one netlist, all powered, and found each cell's trip level on a DC sweep
before its .noise run. At tt it printed output noise for all four, but the printed levels of the
outputs at the noise runs showed the receiver's clk at 0.01 mV, the divider's i at 633 mV and
the mixer's output at 6 mV. Only the quadrant mux sat at its crossing (350.0 mV). A second
attempt closed each cell's inverting path with 1 Gohm and 1 nF to hold it at its trip point;
its operating point failed after 300 CPU seconds with a time step too small.

## Cause

The receiver's cross-coupled pair and the divider's keepers are latches. Where their inputs
balance, the operating point is symmetric but not stable, and in a large netlist the solver
left it for a latched state. The mixer's three inversions have a gain near 1000, so the level
found on a 0.5 mV sweep put its output at a rail. The noise of a cell at a rail is not the
noise of its crossing, and nothing in the log said so.

## Fix

Every cell has its own supply, and only the cell under study is powered, so the solver keeps
the balanced point of a small, symmetric circuit. The receiver is read at its input stage's
output a and the mixer at its shared node, where the gain is low enough for the sweep. The
testbench prints each output's level at its noise run, and the characterisation fails when one
lies outside 20 to 80% of vdd. At tt the four levels were then 310.5, 350.0, 350.0 and 350.0 mV.
