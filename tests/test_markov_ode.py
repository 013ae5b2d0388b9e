# Closed-form occupancy against an ODE solution of the two-state Markov chain over scaled workloads

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from ilex.ageing import kinetics
from ilex.ageing.occupancy import Constant, Switching, chain, phase_map, reference

# kinetics of tests/cases/asymmetric.toml, with time constants near 1e-6 s at 0 V and at 0.7 V
MEAN = [-13.8, 12.8, 0.0, 0.0, 0.0, -25.7, 0.0, 0.0]
CHOLESKY = np.diag([1.0, 0.5, 0.1, 0.1, 1.0, 0.5, 0.1, 0.1])
TINV = 1.3
COEFFICIENTS = kinetics.population(MEAN, CHOLESKY, 12, 7)

FREQUENCY = 1e6
RTOL = 1e-10
ATOL = 1e-12

# Absolute on every defect's occupancy, because the solver's own tolerances are orders of magnitude tighter.
# The worst difference seen in the first run: 3.66e-11 (gated at 0.7 V).
TOLERANCE = 1e-6

worst = {}


@pytest.fixture(scope="module", autouse=True)
def summary():
    yield
    if worst:
        case = max(worst, key=worst.get)
        print(f"\nworst difference over {len(worst)} cases: {worst[case]:.3g} ({case})")


def levels(phase):
    """(seconds, volts) pieces of one phase, every period being its low part and then its high part."""
    if isinstance(phase, Constant):
        return [(phase.seconds, phase.level)]
    periods = round(phase.seconds * phase.frequency)
    assert periods == pytest.approx(phase.seconds * phase.frequency, abs=1e-9), "not a whole number of periods"
    parts = (((1 - phase.duty) / phase.frequency, phase.low), (phase.duty / phase.frequency, phase.high))
    return [(seconds, volts) for _ in range(periods) for seconds, volts in parts if seconds > 0]


def pieces(phases, repeats):
    """(seconds, volts, kelvin) of every stretch of constant bias, with equal neighbours joined."""
    joined = []
    for phase in list(phases) * repeats:
        for seconds, volts in levels(phase):
            if joined and joined[-1][1:] == (volts, phase.kelvin):
                joined[-1] = (joined[-1][0] + seconds, volts, phase.kelvin)
            else:
                joined.append((seconds, volts, phase.kelvin))
    return joined


def integrate(phases, repeats, start):
    """Occupancy at the end of the workload from dP/dt = (1 - P)/tau_c - P/tau_e, one solver run per bias level."""
    occupancy = np.array(start, dtype=float)
    for seconds, volts, kelvin in pieces(phases, repeats):
        emission, capture = kinetics.time_constants(COEFFICIENTS, volts, kelvin, TINV)
        rate = 1 / capture + 1 / emission
        jacobian = np.diag(-rate)

        # LSODA rather than Radau, which needs about 1700 evaluations per level at these tolerances
        solution = solve_ivp(lambda _, value: 1 / capture - rate * value, (0.0, seconds), occupancy,
                             method="LSODA", jac=lambda *_: jacobian, rtol=RTOL, atol=ATOL)
        assert solution.success, solution.message
        occupancy = solution.y[:, -1]
    return occupancy


def compare(case, phases, repeats=1):
    """(start, integrated, closed) of one workload from the zero-bias state at the first phase's temperature."""
    start = reference(COEFFICIENTS, phases[0].kelvin, TINV)
    integrated = integrate(phases, repeats, start)
    closed = chain(COEFFICIENTS, phases, repeats, TINV, start)
    differences = np.abs(integrated - closed)

    # single phases also through phase_map
    if len(phases) == 1 and repeats == 1:
        decay, target = phase_map(COEFFICIENTS, phases[0], TINV)
        differences = np.maximum(differences, np.abs(integrated - (target + (start - target) * decay)))

    defect = int(np.argmax(differences))
    worst[case] = float(differences[defect])
    print(f"\n{case}: worst difference {worst[case]:.3g} at defect {defect}")
    assert differences[defect] <= TOLERANCE, (
        f"{case}: defect {defect} integrates to {integrated[defect]!r} but the closed form gives {closed[defect]!r}")
    return start, integrated, closed


def unsettled(phase, occupancy):
    """Largest distance of the occupancy from the phase's own periodic steady state."""
    _, target = phase_map(COEFFICIENTS, phase, TINV)
    return float(np.max(np.abs(occupancy - target)))


# Duty factor 0 and 1

@pytest.mark.parametrize("low, periods", [(0.0, 200), (0.45, 20), (0.45, 400)])
def test_duty_zero(low, periods):
    phase = Switching(periods / FREQUENCY, 378.0, 0.0, FREQUENCY, 0.7, low)
    start, integrated, _ = compare(f"DF 0, low {low} V, {periods} periods", [phase])
    if low > 0:
        assert np.max(integrated - start) > 0.1
    if periods < 100:
        assert unsettled(phase, integrated) > 0.05


@pytest.mark.parametrize("high, periods", [(0.5, 20), (0.7, 200)])
def test_duty_one(high, periods):
    phase = Switching(periods / FREQUENCY, 378.0, 1.0, FREQUENCY, high, 0.0)
    start, integrated, _ = compare(f"DF 1, high {high} V, {periods} periods", [phase])
    assert np.max(integrated - start) > 0.1
    if periods < 100:
        assert unsettled(phase, integrated) > 0.05


# Asymmetric duty factor and its mirror

@pytest.mark.parametrize("periods", [3, 200])
def test_asymmetric_duty(periods):
    results = {}
    for duty in (0.2, 0.8):
        phase = Switching(periods / FREQUENCY, 398.0, duty, FREQUENCY, 0.7, 0.0)
        start, integrated, closed = compare(f"DF {duty}, {periods} periods", [phase])
        assert np.max(integrated - start) > 0.05
        if periods < 100:
            assert unsettled(phase, integrated) > 0.01
        results[duty] = integrated, closed

    # a duty factor swapped with 1 - duty must show
    for integrated_low, integrated_high in zip(results[0.2], results[0.8]):
        assert np.mean(integrated_high - integrated_low) > 0.1


# Gated device held at one level

@pytest.mark.parametrize("case, phases", [
    ("gated at 0.7 V", [Constant(2e-6, 378.0, 0.7)]),
    ("gated at 0 V", [Constant(1e-5, 378.0, 0.0)]),
    ("gated at 0.7 V then 0 V", [Constant(1e-6, 378.0, 0.7), Constant(2e-6, 378.0, 0.0)]),
])
def test_gated(case, phases):
    start, integrated, _ = compare(case, phases)
    if phases[0].level > 0:
        assert np.max(integrated - start) > 0.05
        assert unsettled(phases[-1], integrated) > 0.01
    else:
        assert integrated == pytest.approx(start, abs=TOLERANCE)


# Chain of unlike phases

@pytest.mark.parametrize("repeats", [1, 3])
def test_chain_of_unlike_phases(repeats):
    phases = [
        Switching(40 / FREQUENCY, 398.0, 0.3, FREQUENCY, 0.7, 0.0),
        Constant(5e-6, 358.0, 0.7),
        Switching(4 / (2 * FREQUENCY), 378.0, 0.6, 2 * FREQUENCY, 0.65, 0.05),
    ]
    start, integrated, _ = compare(f"chain of 3 unlike phases, {repeats} repeats", phases, repeats)
    assert np.max(integrated - start) > 0.1
    assert unsettled(phases[-1], integrated) > 0.01
