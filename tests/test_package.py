import importlib
import importlib.util
import re
from pathlib import Path

import towpath

PACKAGE = Path(towpath.__file__).parent


def test_calls_stay_functions_of_the_package():
    assert callable(towpath.pair) and callable(towpath.spiral) and callable(towpath.da)
    for name in ("pair", "spiral", "da"):
        assert importlib.util.find_spec(f"towpath.{name}") is None, f"towpath.{name} is a module"


def test_spiral_model_is_a_package():
    model = importlib.import_module("towpath.spiral_model")
    assert hasattr(model, "__path__")
    assert callable(model.synthesise)


def test_nothing_in_the_package_reaches_into_tests():
    # Data under tests/fixtures may be read, code under tests/ may not be imported or loaded
    pattern = re.compile(r"^\s*(from|import)\s+tests\b|tests/\S*\.py\b", re.MULTILINE)
    found = [str(path.relative_to(PACKAGE)) for path in PACKAGE.rglob("*.py") if pattern.search(path.read_text())]
    assert not found
