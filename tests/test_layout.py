import importlib.util
from pathlib import Path

import pytest

pytest.importorskip("gdstk")
spec = importlib.util.spec_from_file_location("spacp_cp_layout", Path(__file__).parent.parent / "layout/spacp_cp.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def centroid(fingers, device):
    places = [index for index, owner in enumerate(fingers) if owner == device]
    return sum(places) / len(places)


@pytest.mark.parametrize("name", ["pmirror", "nmirror", "ppair", "npair"])
def test_matched_groups_share_a_centroid_and_end_in_dummies(name):
    group = layout.MATCHED[name]
    fingers = group["fingers"]
    assert fingers[0] is None and fingers[-1] is None
    centres = {centroid(fingers, device) for device in group["devices"]}
    assert centres == {(len(fingers) - 1) / 2}


def test_patterns_pair_the_fingers():
    assert layout.interleaved("r", "c", "bab") == [None, "c", "c", "r", "r", "c", "c", None]


def test_strips_alternate_source_and_drains():
    devices = {"a": ("left", "in"), "b": ("right", "in")}
    nets = layout.assign_strips("pair", [None, "a", "a", "b", "b", None], devices, "tail")
    assert nets == ["tail", "tail", "left", "tail", "right", "tail", "tail"]


def test_single_device_without_dummies():
    nets = layout.assign_strips("one", ["m"] * 3, {"m": ("d", "g")}, "s")
    assert nets == ["s", "d", "s", "d"]


@pytest.mark.parametrize("fingers", [[None, "a", "b", None], [None, "a", "a", "a", None], ["a", None]])
def test_two_drains_on_one_strip_fail(fingers):
    devices = {"a": ("left", "in"), "b": ("right", "in")}
    with pytest.raises(ValueError):
        layout.assign_strips("bad", fingers, devices, "tail")

