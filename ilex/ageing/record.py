"""The training record: every training run of one cell and corner in one compressed file, with what made it."""

import hashlib
import io
import json
import subprocess
import zipfile
from pathlib import Path

import numpy as np

from .. import FlowError, config as flowconfig, surrogate
from ..inputs import exact_keys

KINDS = ("check", "zero", "one", "level", "pair", "sampled", "screen")
CLASSES = ("delay", "constraint")
CLASS_NUMBER = {kind: number for number, kind in enumerate(CLASSES)}
# arrays of one run each, beside the shift vectors
RUN_ARRAYS = ("run_vector", "run_entry", "run_class", "run_kind", "aged_ps", "fresh_ps", "start_ps",
              "transients", "cpu_s")
META_KEYS = ("cell", "corner", "generated_by", "commit", "digest", "inputs", "devices", "designed_range_mv",
             "levels_mv", "settings", "rules", "failed_runs", "ngspice")
LIMIT_BYTES = 1_000_000


def digest_inputs(config, corner, ageing_paths):
    """{name: sha256} of the ageing configurations and kit files that the draws and runs come from, and one
    digest over all of them."""
    paths = {f"ageing {Path(path).name}": Path(path) for path in ageing_paths}
    for key in ("netlist", "osdi"):
        paths[f"kit {key}"] = Path(flowconfig.kit_path(config, key))
    for key in ("models", "liberty"):
        paths[f"kit {key} {corner}"] = Path(flowconfig.kit_path(config, key, corner))
    found = {}
    for name, path in sorted(paths.items()):
        if not path.is_file():
            raise FlowError(f"{path} not found; the training record's digest needs it")
        found[name] = hashlib.sha256(path.read_bytes()).hexdigest()
    whole = hashlib.sha256(json.dumps(found, sort_keys=True).encode()).hexdigest()
    return whole, found


def commit():
    """The code's commit, marked when the work tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def write(path, meta, vectors_mv, runs):
    """Write the record; refuses one past LIMIT_BYTES."""
    exact_keys("record meta", meta, META_KEYS)
    arrays = check_runs(runs, len(vectors_mv))
    buffer = io.BytesIO()
    np.savez_compressed(buffer, meta=np.array(json.dumps(meta, sort_keys=True)),
                        vectors_mv=np.asarray(vectors_mv, dtype=float), **arrays)
    data = buffer.getvalue()
    if len(data) > LIMIT_BYTES:
        raise FlowError(f"{path}: the training record takes {len(data)} bytes, past its limit of {LIMIT_BYTES}")
    return {Path(path): data}


def check_runs(runs, vectors):
    arrays = {key: np.asarray(value) for key, value in runs.items()}
    exact_keys("training runs", arrays, RUN_ARRAYS, "array")
    count = len(arrays["run_vector"])
    shapes = {"run_vector": (count,), "run_entry": (count, 2), "run_class": (count,), "run_kind": (count,),
              "aged_ps": (count, 4), "fresh_ps": (count, 4), "start_ps": (count, 4), "transients": (count,),
              "cpu_s": (count,)}
    for key, shape in shapes.items():
        if arrays[key].shape != shape:
            raise FlowError(f"training runs: {key} has shape {arrays[key].shape}, not {shape}")
    for key in ("run_vector", "run_entry", "run_class", "run_kind", "transients"):
        if arrays[key].dtype.kind not in "iu":
            raise FlowError(f"training runs: {key} must hold whole numbers")
    if count == 0:
        raise FlowError("training runs: the record holds no run")
    if arrays["run_vector"].min() < 0 or arrays["run_vector"].max() >= vectors:
        raise FlowError(f"training runs: a run names a vector outside 0 to {vectors - 1}")
    if arrays["run_entry"].min() < 0 or arrays["run_entry"].max() >= surrogate.GRID:
        raise FlowError("training runs: a run's entry is off the grid")
    if not set(np.unique(arrays["run_class"])) <= {0, 1} or not set(np.unique(arrays["run_kind"])) <= \
            set(range(len(KINDS))):
        raise FlowError("training runs: a run's class or kind is not one of the record's")
    for key in ("aged_ps", "fresh_ps", "cpu_s"):
        if not np.isfinite(arrays[key]).all():
            raise FlowError(f"training runs: {key} holds a value that is not a number")
    constraint = arrays["run_class"] == 1
    if not np.isfinite(arrays["start_ps"][constraint]).all():
        raise FlowError("training runs: a constraint run has no start")
    return arrays


def read(path):
    """(meta, vectors in mV, run arrays) of a record, every part checked."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} not found; python -m ilex training writes it")
    try:
        with np.load(path, allow_pickle=False) as stored:
            found = {key: stored[key] for key in stored.files}
    except (OSError, ValueError, zipfile.BadZipFile, EOFError) as error:
        raise FlowError(f"{path}: not a training record ({error})") from None
    missing = [key for key in ("meta", "vectors_mv") + RUN_ARRAYS if key not in found]
    if missing:
        raise FlowError(f"{path}: the training record has no {missing[0]}")
    try:
        meta = json.loads(str(found.pop("meta")))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: the record's meta is not JSON ({error})") from None
    exact_keys(f"{path} meta", meta, META_KEYS)
    vectors = found.pop("vectors_mv")
    devices = surrogate.check_devices(meta["devices"])
    if vectors.ndim != 2 or vectors.shape[1] != len(devices) or not np.isfinite(vectors).all():
        raise FlowError(f"{path}: shift vectors have shape {vectors.shape}, not (vectors, {len(devices)}) numbers")
    try:
        runs = check_runs(found, len(vectors))
    except FlowError as error:
        raise FlowError(f"{path}: {error}") from None
    return meta, vectors, runs


def check_current(meta, digest, pooled_mv, devices):
    """FlowError when the record's inputs differ from the current ones or a current draw lies outside a
    device's designed range."""
    if meta["digest"] != digest:
        raise FlowError(f"the training record was made from other ageing configurations or kit files (digest "
                        f"{meta['digest'][:12]}, now {digest[:12]}); make it again with python -m ilex training")
    if list(meta["devices"]) != list(devices):
        raise FlowError("the training record was made for other devices")
    pooled = np.asarray(pooled_mv, dtype=float)
    for number, device in enumerate(devices):
        low, high = meta["designed_range_mv"][device]
        outside = int(np.count_nonzero((pooled[:, number] < low) | (pooled[:, number] > high)))
        if outside:
            raise FlowError(f"{outside} current draws of {device} lie outside its designed range {low:.3f} to "
                            f"{high:.3f} mV; make the training record again")


class Runs:
    """The record's runs, looked up by class, entry and kind."""

    def __init__(self, vectors_mv, arrays):
        self.vectors = vectors_mv
        self.arrays = arrays

    def select(self, kind, index, kinds):
        arrays = self.arrays
        mask = ((arrays["run_class"] == CLASS_NUMBER[kind])
                & (arrays["run_entry"][:, 0] == index[0]) & (arrays["run_entry"][:, 1] == index[1])
                & np.isin(arrays["run_kind"], [KINDS.index(name) for name in kinds]))
        rows = np.flatnonzero(mask)
        return (self.vectors[arrays["run_vector"][rows]], arrays["aged_ps"][rows] - arrays["fresh_ps"][rows],
                arrays["run_kind"][rows])

    def one_device_changes(self, kind, index, devices):
        """{table: {device: change in ps}} of each device run alone at this entry against the zero run, in
        device order."""
        _, zero, _ = self.select(kind, index, ["zero"])
        vectors, changes, _ = self.select(kind, index, ["one"])
        if len(zero) != 1 or not len(vectors):
            raise FlowError(f"the record has {len(zero)} zero runs and {len(vectors)} one-device runs of {kind} "
                            f"at {index}, not 1 and at least 1")
        found = {table: {} for table in surrogate.CLASS_TABLES[kind]}
        for vector, change in sorted(zip(vectors, changes), key=lambda pair: int(np.flatnonzero(pair[0])[0])):
            moved = np.flatnonzero(vector)
            if len(moved) != 1:
                raise FlowError(f"a one-device run of {kind} at {index} moves {len(moved)} devices")
            for number, table in enumerate(surrogate.CLASS_TABLES[kind]):
                found[table][devices[int(moved[0])]] = float(change[number] - zero[0][number])
        return found

    def levels(self, kind, index, devices):
        """{device: count of the distinct shifts at which it ran alone at this entry}."""
        vectors, _, _ = self.select(kind, index, ["one", "level"])
        found = {}
        for vector in vectors:
            moved = np.flatnonzero(vector)
            found.setdefault(devices[int(moved[0])], set()).add(float(vector[moved[0]]))
        return {device: len(shifts) for device, shifts in found.items()}
