from benches import loop


def test_transient_op_failed_reads_the_log(tmp_path):
    (tmp_path / "free.log").write_text("doAnalyses: TRAN\nError: Transient op failed, timestep too small\n")
    (tmp_path / "other.log").write_text("Error: timestep too small; time = 1.2e-08\n")
    assert loop.transient_op_failed(tmp_path, "free")
    assert not loop.transient_op_failed(tmp_path, "other")
    assert not loop.transient_op_failed(tmp_path, "missing")
