import pytest

from measure import logic

BENCH = ("failures", "checks")
RESET = ("unknown_outputs", "instants")


def test_both_counts_are_read():
    text = "FAIL 12.50 ns: samp = 0000000000, expected 0000000001\nchecks = 1200\nfailures = 3\n"
    assert logic.read_counts(text, BENCH) == {"failures": 3, "checks": 1200}


def test_reset_counts_are_read():
    text = "instants = 71\nunknown_outputs = 0\nsar_ctrl_reset_tb.sv:81: $finish called\n"
    assert logic.read_counts(text, RESET) == {"unknown_outputs": 0, "instants": 71}


@pytest.mark.parametrize("text", [
    "",
    "checks = 1200\n",
    "failures = 0\n",
    "watchdog: the bench did not finish\n",
])
def test_missing_count_raises(text):
    with pytest.raises(logic.LogicError):
        logic.read_counts(text, BENCH)


@pytest.mark.parametrize("text", [
    "checks = 1200\nfailures = none\n",
    "checks = 1200\nfailures = 0.5\n",
    "checks = 1200\nfailures = 2 of 9\n",
    "checks = 1200\nfailures: 0\n",
    "checks = 1200\nfailures = -1\n",
    "checks = 1200\nfailures = 0\nfailures = 0\n",
])
def test_garbled_count_raises(text):
    with pytest.raises(logic.LogicError):
        logic.read_counts(text, BENCH)


def test_empty_run_raises():
    with pytest.raises(logic.LogicError):
        logic.read_counts("checks = 0\nfailures = 0\n", BENCH)


def test_missing_source_raises(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.run_logic("bench", tmp_path, model=tmp_path / "absent.sv")
