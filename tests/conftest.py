# Test set-up
import pytest


@pytest.fixture(autouse=True)
def own_run_store(tmp_path_factory, monkeypatch):
    """Keep runs that tests make out of the project's store of finished fit runs."""
    monkeypatch.setenv("REDMUL_RUN_STORE", str(tmp_path_factory.getbasetemp() / "run_store"))
