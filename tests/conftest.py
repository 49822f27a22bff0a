# Shared fixtures
import importlib.util
import os

import pytest

from driverslice.rules import load_rules
from driverslice.template import build_template

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def load_demo():
    spec = importlib.util.spec_from_file_location("ring_segment", os.path.join(ROOT, "demo", "ring_segment.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def rules():
    return load_rules()


@pytest.fixture(scope="session")
def template(rules):
    return build_template(rules)


@pytest.fixture(scope="session")
def demo_build(tmp_path_factory):
    """ring_segment.gds and pad_row.gds of the demonstrator, written once as make demo writes them."""
    folder = tmp_path_factory.mktemp("demo")
    demo = load_demo()
    paths = {}
    for with_slices in (True, False):
        layout, top = demo.build(with_slices)
        paths[top.name] = str(folder / f"{top.name}.gds")
        demo.write_gds(layout, top, paths[top.name])
        print(f"demo: built {paths[top.name]}")
    return paths
