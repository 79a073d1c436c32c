# Case runner for the self-tests

import sys
import tempfile


def run_cases(title, cases, run):
    """Each case is (name, want, arguments) or (name, want, arguments,
    reason); run(folder, *arguments) returns whether the check passed, or
    that and the check's output. A case with a reason must fail, and its
    output must contain the reason."""
    passed = failed = 0
    for case in cases:
        name, want, arguments = case[:3]
        reason = case[3] if len(case) > 3 else None
        with tempfile.TemporaryDirectory() as folder:
            got = run(folder, *arguments)
        got, output = got if isinstance(got, tuple) else (got, None)
        wrong = None
        if got != want:
            wrong = "passed" if got else "failed"
        elif reason is not None and (want or output is None or reason not in output):
            wrong = f"failed, but not with '{reason}'"
        if wrong:
            failed += 1
            print(f"WRONG: {name}: {wrong}")
        else:
            passed += 1
            print(f"ok: {name}")
    print(f"{title}: {passed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
