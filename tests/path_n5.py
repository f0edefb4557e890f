"""The N5 probe path, read from its case file."""

import dataclasses
from functools import lru_cache

from lirac.kit import Kit
from lirac.paths import runs
from lirac.paths.generate import read_case
from lirac.study import read_study
from path_cases import RELEASE, ROOT

N5_CASE = ROOT / "tests/cases/n5_a21oi_xor2_nand3.toml"


@lru_cache(maxsize=1)
def n5_case():
    study = read_study(RELEASE)
    return read_case(N5_CASE, study, runs.cell_functions(Kit(study.kit), study.corners[0], study.cells))


def n5_path(name="n5"):
    return dataclasses.replace(n5_case().path, name=name)
