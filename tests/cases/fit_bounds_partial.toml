# one fit row only, so the bench must stop
[[spec]]
name = "block_run_swing_mismatch"
figure = "model.block_swing_v"
max = 0.4
samples = 40
