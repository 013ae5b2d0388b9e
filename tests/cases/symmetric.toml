# Second test workload of the duty check (python -m ilex check-duty): the enabled phase of the sample
# configurations (1 GHz clock at 50 % duty, data toggling in half the cycles) with the time-scaled kinetics and
# the defects of the asymmetric workload, so that both run the same short integration.
name = "symmetric"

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
clock_duty = 0.5
data_activity = 0.5
enable = true

[stress]
cycles = 16
seed = 5

[study]
quantile = 0.99865
draws = 1000
seed = 1
