# Test workload of the duty check (python -m ilex check-duty): one enabled phase with an asymmetric clock (20 %
# high) and data toggling in a quarter of the cycles, scaled in time so that direct integration over the gate
# waveforms is short. At any temperature a median defect is captured in 1e-6 s under 0.7 V and in 1 s at zero
# bias, and emits in 1e-6 s at zero bias and 1e-3 s under 0.7 V, so every defect reaches its periodic steady
# state within the 1.6 ms phase (100000 windows of 16 cycles) and that state follows the duty factor. The
# defects are those of the sample configurations.
name = "asymmetric"

[defects.p]
density = 0.0087
eta_area = 6440.0
tinv = 1.3

[defects.n]
density = 0.00435
eta_area = 6440.0
tinv = 1.3

[kinetics.p]
mean = [-13.8, 12.8, 0.0, 0.0, 0.0, -25.7, 0.0, 0.0]
cholesky = [
    [1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
    [0.0, 0.5, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
    [0.0, 0.0, 0.1, 0.0, 0.0, 0.0, 0.0, 0.0],
    [0.0, 0.0, 0.0, 0.1, 0.0, 0.0, 0.0, 0.0],
    [0.0, 0.0, 0.0, 0.0, 1.0, 0.0, 0.0, 0.0],
    [0.0, 0.0, 0.0, 0.0, 0.0, 0.5, 0.0, 0.0],
    [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.1, 0.0],
    [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.1],
]
population = 2000
seed = 3

[kinetics.n]
mean = [-13.8, 12.8, 0.0, 0.0, 0.0, -25.7, 0.0, 0.0]
cholesky = [
    [1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
    [0.0, 0.5, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
    [0.0, 0.0, 0.1, 0.0, 0.0, 0.0, 0.0, 0.0],
    [0.0, 0.0, 0.0, 0.1, 0.0, 0.0, 0.0, 0.0],
    [0.0, 0.0, 0.0, 0.0, 1.0, 0.0, 0.0, 0.0],
    [0.0, 0.0, 0.0, 0.0, 0.0, 0.5, 0.0, 0.0],
    [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.1, 0.0],
    [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.1],
]
population = 2000
seed = 4

[workload]
repeats = 1

[[workload.phases]]
name = "scaled"
seconds = 1.6e-3
vdd = 0.7
temperature = 125.0
clock = 1e9
clock_duty = 0.2
data_activity = 0.25
enable = true

[stress]
cycles = 16
seed = 5

[study]
quantile = 0.99865
draws = 1000
seed = 1
