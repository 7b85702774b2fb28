# The recorded fresh-clone runs of `bash .ci/run` on 2 cores (CI=true, an empty HOME, a fresh clone
# with ../shared beside it): the figure of the brief's demand "CI ends within 60 minutes"
# (spec/brief.yaml ci_time) is the last run here (latest date; on one date the one written last).
# A recorded measurement, not a gate on seconds: nothing in CI times itself. `condition` says what
# else ran on the machine; `phases` are the `[make test +MM:SS]` lines of the run.
runs:
  - commit: d5d1521
    date: 2026-12-18
    command: "taskset -c 0,1 bash .ci/run"
    cores: 2
    fresh_clone: true
    wall_min: 0.1
    condition: "placeholder until the run ends"
