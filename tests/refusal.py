def assert_refused(done):
    """A command-line measurement that refuses its input: non-zero exit, no figure, an error line."""
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("error:")
