# Test phase of the all-charged check (python -m ilex check-charged): one second of DC at 0.7 V and 25 C in
# which every defect ends charged, so each device's mean shift is nd eta_area whatever its gate area. Capture
# takes about 1e-10 s under stress and 5e8 s at zero bias, emission 7e11 s under stress and 7e-3 s at zero
# bias, with a spread of 0.1 in log time. The defects are those of the sample configurations.
name = "all-charged"

[defects.p]
density = 0.0087
eta_area = 6440.0
tinv = 1.3

[defects.n]
density = 0.00435
eta_area = 6440.0
tinv = 1.3

[kinetics.p]
mean = [-5.0, 60.0, 0.0, 0.0, 20.0, -80.0, 0.0, 0.0]
cholesky = [
    [0.1, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
    [0.0, 0.1, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
    [0.0, 0.0, 0.1, 0.0, 0.0, 0.0, 0.0, 0.0],
    [0.0, 0.0, 0.0, 0.1, 0.0, 0.0, 0.0, 0.0],
    [0.0, 0.0, 0.0, 0.0, 0.1, 0.0, 0.0, 0.0],
    [0.0, 0.0, 0.0, 0.0, 0.0, 0.1, 0.0, 0.0],
    [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.1, 0.0],
    [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.1],
]
population = 1000
seed = 3

[kinetics.n]
mean = [-5.0, 60.0, 0.0, 0.0, 20.0, -80.0, 0.0, 0.0]
cholesky = [
    [0.1, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
    [0.0, 0.1, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
    [0.0, 0.0, 0.1, 0.0, 0.0, 0.0, 0.0, 0.0],
    [0.0, 0.0, 0.0, 0.1, 0.0, 0.0, 0.0, 0.0],
    [0.0, 0.0, 0.0, 0.0, 0.1, 0.0, 0.0, 0.0],
    [0.0, 0.0, 0.0, 0.0, 0.0, 0.1, 0.0, 0.0],
    [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.1, 0.0],
    [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.1],
]
population = 1000
seed = 4

[workload]
repeats = 1

[[workload.phases]]
name = "dc"
seconds = 1.0
vdd = 0.7
temperature = 25.0
clock = 1e9
clock_duty = 0.5
data_activity = 0.0
enable = false

[stress]
cycles = 1
seed = 1

[study]
quantile = 0.99865
draws = 1000
seed = 1
