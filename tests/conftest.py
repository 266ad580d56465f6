# Settings for every test
import os

import pytest


@pytest.fixture(autouse=True, scope="session")
def private_cache(tmp_path_factory):
    # Keep what the tests build out of build/cache, which the sign-off's benches read
    folder = tmp_path_factory.mktemp("cache")
    previous = os.environ.get("TEXRA_CACHE")
    os.environ["TEXRA_CACHE"] = str(folder)
    print(f"conftest: result cache of this session in {folder}")
    yield folder
    if previous is None:
        os.environ.pop("TEXRA_CACHE", None)
    else:
        os.environ["TEXRA_CACHE"] = previous
