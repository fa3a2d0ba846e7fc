import re
import shlex
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = tomllib.loads((ROOT / "signoff" / "comparator.toml").read_text())
FAULTS = [fault for fault in CONFIG["fault"] if "patch" in fault]


def patched(fault):
    text = (ROOT / fault["patch"]).read_text()
    return set(re.findall(r"^\+\+\+ b/(\S+)", text, re.M))


# A build line with -o stops make from remaking some files upstream, so a
# patched file that the line does not name with -W may not reach the build
@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault["name"])
def test_build_remakes_from_every_patched_file(fault):
    words = shlex.split(fault["build"])
    assert words[0] == "make"
    if "-B" in words:
        return
    named = {words[at + 1] for at, word in enumerate(words[:-1]) if word == "-W"}
    assert patched(fault) and patched(fault) <= named, sorted(patched(fault) - named)
