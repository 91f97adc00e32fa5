# Model runs that could not find the compiled model

## Seen

The first `make sweeps` (scripts/sweeps.py) stopped at its first point: every vvp run printed "build/sweeps/model.vvp: Unable to open input file." The model bench inside signoff had worked, because signoff gives it an absolute run folder.

## Cause

discrim.model.run_model starts vvp in each point's own folder (cwd) and passed it the compiled model's path as it was given. The sweeps give a relative output folder (build/sweeps), so the path no longer pointed at the file from inside a point's folder.

## Fix

run_model resolves the model's path before it starts vvp (commit b8cdb44). The sweeps then ran at all three corners, 93 points, on commit 53947f7.
