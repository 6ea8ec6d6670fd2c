import os
import tempfile


def pytest_configure(config):
    # The tests run beside the sign-off in CI and start no ngspice or Icarus; the slots they
    # take for their stand-ins are their own, so they never wait for the sign-off's.
    os.environ["BALTRACK_SLOTS"] = tempfile.mkdtemp(prefix="baltrack-test-slots-")
