import os

import pytest


def pytest_collection_modifyitems(config, items):
    if not os.environ.get("PDK_ROOT"):
        raise pytest.UsageError("PDK_ROOT must be set: towpath reads its layers and rules from the kit")
