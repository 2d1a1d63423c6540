# ----------------------------------------------------------------------------
# conftest.py    the sized design, shared by the sizing tests
# ----------------------------------------------------------------------------

import pytest

from chukar.sizing.design import sized_design


@pytest.fixture(scope="session")
def sized(tmp_path_factory):
    return sized_design(tmp_path_factory.mktemp("sized"))
