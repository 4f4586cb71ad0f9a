"""One-off work of a study (a worker number, the MDAC time constants, a confirmation), claimed in a table beside
Optuna's own, so that several workers on one storage never run it twice."""

import json

import sqlalchemy

METADATA = sqlalchemy.MetaData()
TABLE = sqlalchemy.Table(
    "shoalfit_claims", METADATA,
    sqlalchemy.Column("study", sqlalchemy.String(512), primary_key=True),
    sqlalchemy.Column("key", sqlalchemy.String(512), primary_key=True),
    sqlalchemy.Column("owner", sqlalchemy.Text, nullable=False),
)


def create(engine):
    # two workers may create the table at once, and the loser then finds it made
    try:
        METADATA.create_all(engine)
    except sqlalchemy.exc.SQLAlchemyError:
        METADATA.create_all(engine)


def where(study, key):
    return (TABLE.c.study == study) & (TABLE.c.key == key)


def holder(storage, study, key):
    create(storage.engine)
    with storage.engine.begin() as connection:
        row = connection.execute(sqlalchemy.select(TABLE.c.owner).where(where(study, key))).first()
    return None if row is None else json.loads(row.owner)


def claim(storage, study, key, owner, dead=lambda owner: False):
    """True when owner holds the claim, taking over one whose owner is dead."""
    create(storage.engine)
    text = json.dumps(owner, sort_keys=True)
    for attempt in range(2):
        try:
            with storage.engine.begin() as connection:
                connection.execute(TABLE.insert().values(study=study, key=key, owner=text))
            return True
        except sqlalchemy.exc.IntegrityError:
            held = holder(storage, study, key)
            if held is None:
                continue
            if held == owner:
                return True
            if not dead(held):
                return False
            with storage.engine.begin() as connection:
                connection.execute(TABLE.delete().where(where(study, key) & (TABLE.c.owner == json.dumps(held, sort_keys=True))))
    return False


def release(storage, study, key, owner):
    create(storage.engine)
    with storage.engine.begin() as connection:
        connection.execute(TABLE.delete().where(where(study, key) & (TABLE.c.owner == json.dumps(owner, sort_keys=True))))
