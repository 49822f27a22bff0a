# Shared fixtures
import os

import pytest

from driverslice.rules import load_rules
from driverslice.template import build_template

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


@pytest.fixture(scope="session")
def rules():
    return load_rules()


@pytest.fixture(scope="session")
def template(rules):
    return build_template(rules)
