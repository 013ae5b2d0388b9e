import os
import shutil
from pathlib import Path

import pytest

from ilex import config as flowconfig

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.fixture
def ci_config(tmp_path):
    config = flowconfig.load(ROOT / "configs" / "ci.toml")
    config["build"] = str(tmp_path / "build")
    config["simulation"]["workers"] = min(4, os.cpu_count() or 1)
    return config


@pytest.fixture
def kit_available():
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT") or not os.environ.get("FLOW_HOME"):
        pytest.fail("ngspice, PDK_ROOT or FLOW_HOME is missing; these tests need the kit and ngspice")
