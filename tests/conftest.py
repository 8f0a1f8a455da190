# Test session set-up

from tests.helpers import CASES, write_cases


def pytest_sessionstart(session):
    # Write the raw-file cases before any test reads them
    print(f"writing test cases into {CASES}", flush=True)
    write_cases()
