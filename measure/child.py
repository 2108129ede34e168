"""One child process with its own CPU time, so that runs may go side by side."""

import os
import subprocess
import time

POLL_S = 0.05


class ChildTimeout(Exception):
    pass


def run(command, cwd, output, timeout=None):
    """Runs command in cwd with stdout and stderr into the open file output. Returns the exit
    code and the child's own CPU seconds (from wait4, not the difference of all children's
    totals, which counts any other child that ends meanwhile). A child past timeout seconds
    is killed and raises ChildTimeout."""
    process = subprocess.Popen(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT)
    deadline = None if timeout is None else time.monotonic() + timeout
    while True:
        pid, status, usage = os.wait4(process.pid, 0 if deadline is None else os.WNOHANG)
        if pid:
            break
        if time.monotonic() > deadline:
            process.kill()
            os.wait4(process.pid, 0)
            process.returncode = -9
            raise ChildTimeout("%s ran longer than %g s" % (command[0], timeout))
        time.sleep(POLL_S)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime
