"""A child's own exit code and CPU time, and its time-out."""

import sys
import threading

import pytest

from measure import child

BUSY = "import time\nend = time.process_time() + %g\nwhile time.process_time() < end: pass\n"


def test_exit_code_and_output(tmp_path):
    with open(tmp_path / "out.txt", "w") as output:
        code, cpu = child.run([sys.executable, "-c", "print('hello'); raise SystemExit(3)"],
                              tmp_path, output)
    assert code == 3
    assert cpu >= 0
    assert (tmp_path / "out.txt").read_text().strip() == "hello"


def test_cpu_is_the_childs_own_with_another_child_beside_it(tmp_path):
    # a longer busy child ends while the short one runs; the short one's CPU must not count it
    results = {}

    def busy(name, seconds):
        with open(tmp_path / ("%s.txt" % name), "w") as output:
            results[name] = child.run([sys.executable, "-c", BUSY % seconds], tmp_path, output)

    threads = [threading.Thread(target=busy, args=("long", 0.6)),
               threading.Thread(target=busy, args=("short", 0.2))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert results["long"][1] == pytest.approx(0.6, abs=0.25)
    assert results["short"][1] == pytest.approx(0.2, abs=0.15)


def test_timeout_kills_the_child(tmp_path):
    with open(tmp_path / "out.txt", "w") as output:
        with pytest.raises(child.ChildTimeout):
            child.run([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path, output,
                      timeout=0.3)


def test_missing_program_fails(tmp_path):
    with open(tmp_path / "out.txt", "w") as output:
        with pytest.raises(OSError):
            child.run([str(tmp_path / "missing-program")], tmp_path, output)
