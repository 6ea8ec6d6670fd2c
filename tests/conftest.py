import os
import tempfile


def pytest_configure(config):
    # The tests run beside the sign-off in CI, so their ngspice runs queue on slots of their own.
    os.environ["BALTRACK_SLOTS"] = tempfile.mkdtemp(prefix="baltrack-test-slots-")
