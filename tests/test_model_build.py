# ============================================================================
# test_model_build.py  Shared model runner build
# ============================================================================

import fcntl
import re

import pytest

from cedrin import model_build


def test_command_names_the_makefile_target_of_the_runner():
    rules = (model_build.ROOT / "model" / "model.mk").read_text()
    assert re.search(r"(?m)^MODEL\s*:=\s*\$\(MODEL_DIR\)/cedrin_model$", rules)
    assert re.search(r"(?m)^MODEL_DIR\s*:=\s*build/model$", rules)
    assert model_build.COMMAND[-1] == model_build.TARGET == "build/model/cedrin_model"
    assert model_build.BINARY == model_build.ROOT / model_build.TARGET


def test_a_second_build_waits_while_the_lock_is_held():
    with model_build.held():
        with open(model_build.LOCK, "w") as other:
            with pytest.raises(BlockingIOError):
                fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)
    with open(model_build.LOCK, "w") as other:
        fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)
        fcntl.flock(other, fcntl.LOCK_UN)
