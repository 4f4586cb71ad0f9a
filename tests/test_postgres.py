import uuid

import optuna
import pytest
from optuna.storages import RDBStorage
from optuna.trial import TrialState

from shoalfit.search import SearchError, open_storage


def test_study_is_written_and_read_back(postgres_url):
    storage = RDBStorage(postgres_url)
    assert (storage.engine.dialect.name, storage.engine.driver) == ("postgresql", "psycopg")

    # the server can be shared with other workers, so the study name is unique to this run
    name = f"round-trip-{uuid.uuid4().hex}"
    study = optuna.create_study(study_name=name, storage=storage)
    try:
        trial = study.ask()
        x = trial.suggest_float("x", 0.0, 1.0)
        study.tell(trial, x * x)

        reader = RDBStorage(postgres_url)
        trials = optuna.load_study(study_name=name, storage=reader).trials
        reader.engine.dispose()
        assert [(trial.state, trial.params, trial.value) for trial in trials] == [(TrialState.COMPLETE, {"x": x}, x * x)]
    finally:
        optuna.delete_study(study_name=name, storage=storage)
        storage.engine.dispose()


def test_storage_without_a_server_fails(tmp_path):
    with pytest.raises(SearchError, match="cannot open the study storage"):
        open_storage(f"postgresql+psycopg://shoalfit@/shoalfit?host={tmp_path}")
