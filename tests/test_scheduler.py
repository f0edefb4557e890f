"""The characterisation through joblib's Dask backend gives the local pool's Liberty, byte for byte."""

import dataclasses
from pathlib import Path

import pytest
from distributed import LocalCluster, get_task_stream

from lirac import release, spice
from lirac.study import read_study

ROOT = Path(__file__).resolve().parents[1]


def inv_4_at_tt():
    return dataclasses.replace(read_study(ROOT / "studies/release.toml"), cells=("sg13g2_inv_4",), corners=("tt",))


def test_dask_cluster_gives_the_local_pools_liberty(tmp_path):
    spice.require_tool("ngspice")
    study = inv_4_at_tt()

    # the local pool's runs go to the project's cache, where the release characterisation finds them
    local, _ = release.characterise(study, jobs=2, spice_root=ROOT / "build/spice", out=tmp_path / "local")

    # the cluster's runs go to a root of their own, so every one of them is simulated by a worker
    with LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=None) as cluster:
        client = spice.use_scheduler(cluster.scheduler_address)
        try:
            with get_task_stream(client) as stream:
                dask, _ = release.characterise(study, jobs=2, spice_root=tmp_path / "spice", out=tmp_path / "dask")
        finally:
            spice.stop_scheduler()

    assert dask["runs_simulated"] == dask["runs"] > 0
    assert dask["runs"] == local["runs"]
    assert dask["instance_transients"] == local["instance_transients"]
    assert len(stream.data) == dask["runs"]
    assert len(list((tmp_path / "spice").iterdir())) == dask["runs"]

    written = [path.relative_to(tmp_path / "local") for path in sorted((tmp_path / "local" / "tt").glob("*.lib"))]
    assert len(written) == 1
    assert (tmp_path / "dask" / written[0]).read_bytes() == (tmp_path / "local" / written[0]).read_bytes()


def test_scheduler_that_answers_nothing_fails_with_its_address():
    # port 9 of this machine has no listener, so the client's connection is refused until it gives up
    address = "tcp://127.0.0.1:9"
    with pytest.raises(spice.SpiceError, match="tcp://127.0.0.1:9"):
        spice.use_scheduler(address)
    assert not spice._scheduler

