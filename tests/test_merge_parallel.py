import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location(
    "merge_parallel", Path(__file__).resolve().parent.parent / "layout" / "merge_parallel.py")
merge_parallel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_parallel)

FINGER = "sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0"


def test_parallel_fingers_in_either_orientation_become_one_instance():
    lines = [".subckt bank a b g vss",
             f"X0 a g b vss {FINGER}",
             "C1 a vss 1f",
             f"X1 b g a vss {FINGER}",
             f"X2 a g b vss {FINGER}",
             ".ends bank"]
    merged = merge_parallel.merge(lines)
    devices = [line for line in merged if "sg13_lv_nmos" in line]
    assert len(devices) == 1
    assert devices[0].startswith("X0 ") and devices[0].endswith(" m=3")
    assert "C1 a vss 1f" in merged and merged[0] == lines[0] and merged[-1] == lines[-1]


def test_fingers_with_other_junctions_or_nets_stay_apart():
    edge = "sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0"
    lines = [f"X0 a g b vss {FINGER}", f"X1 a g b vss {edge}", f"X2 a g c vss {FINGER}",
             f"X3 a h b vss {FINGER}"]
    devices = merge_parallel.merge(lines)
    assert len(devices) == 4
    assert all(line.endswith(" m=1") for line in devices)


def test_junction_areas_follow_their_nets_when_turned():
    edge = "sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0"
    turned = "sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0"
    merged = merge_parallel.merge([f"X0 a g b vss {edge}", f"X1 b g a vss {turned}"])
    assert len(merged) == 1 and merged[0].endswith(" m=2")
    fields = merged[0].split()
    params = dict(field.split("=") for field in fields[6:])
    drain = fields[1]
    assert (drain, params["ad"]) in (("a", "1.02p"), ("b", "0.57p"))


def test_counted_instances_and_other_lines_are_copied():
    lines = [f"X0 a g b vss {FINGER} m=4", "R1 a b 10", "* comment"]
    assert merge_parallel.merge(lines) == lines
