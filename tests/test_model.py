import pytest

from measure import model


def test_run_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main(["fft"]) == 1


def test_the_ramp_is_no_longer_a_model_bench():
    with pytest.raises(SystemExit):
        model.main(["ramp"])
