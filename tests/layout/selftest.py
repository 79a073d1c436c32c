# Case runner for the self-tests

import sys
import tempfile


def run_cases(title, cases, run):
    """Each case is (name, want, arguments); run(folder, *arguments) returns
    whether the check passed."""
    passed = failed = 0
    for name, want, arguments in cases:
        with tempfile.TemporaryDirectory() as folder:
            got = run(folder, *arguments)
        if got == want:
            passed += 1
            print(f"ok: {name}")
        else:
            failed += 1
            print(f"WRONG: {name}: {'passed' if got else 'failed'}")
    print(f"{title}: {passed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
