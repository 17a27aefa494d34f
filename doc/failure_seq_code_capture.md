# Threshold code taken before the enable synchroniser finished

The first RTL of the code register loaded `index_range` on every run edge while the window was not armed. After a wake that includes the first run edge, while the enable synchroniser still reads 01, so ck_group left 000 one cycle early and showed whatever the pins held at that edge. The stage 1 reset hides the groups at that point, but the register did not do what the sequencer promises, which is to read 0 after reset and take the code when the synchroniser finishes and at each re-arm.

The load is now enabled by the first synchroniser flop as well (`sync[0] && !armed`), so the register keeps 0 through the first cycle and takes the pins on the edge that ends the synchroniser and while a re-arm holds the window. The cell count stayed at 48. The testbench's model loads the code on the same edges, and with the old condition put back on a copy `make seq-clean seq-synth seq-bench` gave 2,288 failures (1,144 on each view).
