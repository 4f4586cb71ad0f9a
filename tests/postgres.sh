#!/usr/bin/env bash
set -euo pipefail

SUPERUSER=shoalfit
DATABASE=shoalfit
SERVER_USER=nobody

fail() {
  echo "postgres.sh: $*" >&2
  exit 1
}

find_bin() {
  local initdb
  initdb="$(command -v initdb 2>/dev/null || true)"
  if [[ -z $initdb ]]; then
    initdb="$(printf '%s\n' /usr/lib/postgresql/*/bin/initdb | sort -V | tail -n 1)"
  fi
  [[ -x $initdb ]] || fail "find: no initdb on PATH or under /usr/lib/postgresql/*/bin"
  # a link on PATH leads back to the folder that holds pg_ctl and createdb
  bin="$(dirname "$(realpath "$initdb")")"
  for tool in pg_ctl createdb; do
    [[ -x $bin/$tool ]] || fail "find: no $tool next to $initdb"
  done
}

# initdb and pg_ctl refuse to run as root, so root hands the cluster to an unprivileged user.
as_server() {
  if ((EUID == 0)); then
    setpriv --reuid="$server_uid" --regid="$server_gid" --clear-groups -- env HOME="$dir" "$@"
  else
    "$@"
  fi
}

server_user() {
  if ((EUID == 0)); then
    command -v setpriv >/dev/null || fail "user: setpriv is needed to run the server as $1"
    server_uid="$(id -u "$1")" || fail "user: no user $1"
    server_gid="$(id -g "$1")" || fail "user: no group for $1"
  fi
}

log_tail() {
  [[ -f $dir/server.log ]] && tail -n 20 "$dir/server.log" >&2
  return 0
}

start() {
  find_bin

  # the folder is the socket's host in the URL and must stay short for the socket path limit
  [[ $dir =~ ^[A-Za-z0-9/._-]+$ ]] || fail "folder: $dir holds characters that the URL would need to quote"
  ((${#dir} <= 80)) || fail "folder: $dir is too long for a Unix socket path"
  mkdir -p "$dir" || fail "folder: cannot create $dir"
  [[ ! -e $dir/data ]] || fail "folder: $dir already holds a cluster"

  server_user "$SERVER_USER"
  if ((EUID == 0)); then
    chown "$server_uid:$server_gid" "$dir" || fail "folder: cannot hand $dir to $SERVER_USER"
    as_server test -w "$dir" -a -x "$dir" \
      || fail "folder: $SERVER_USER cannot reach $dir, a parent folder is closed to it"
  fi
  cd "$dir"

  as_server "$bin/initdb" -D "$dir/data" -U "$SUPERUSER" --auth=trust --encoding=UTF8 --locale=C \
    --no-sync >"$dir/initdb.log" 2>&1 || { tail -n 20 "$dir/initdb.log" >&2; fail "initdb: failed in $dir/data"; }

  # No TCP listener, so that clusters of parallel test runs never compete for a port.
  # Durability is switched off because the cluster is thrown away.
  cat >>"$dir/data/postgresql.conf" <<EOF
listen_addresses = ''
unix_socket_directories = '$dir'
fsync = off
synchronous_commit = off
full_page_writes = off
EOF

  as_server "$bin/pg_ctl" start -w -D "$dir/data" -l "$dir/server.log" >/dev/null \
    || { log_tail; fail "pg_ctl start: the server did not start, see $dir/server.log"; }

  if ! as_server "$bin/createdb" -h "$dir" -U "$SUPERUSER" "$DATABASE"; then
    as_server "$bin/pg_ctl" stop -m fast -w -D "$dir/data" >/dev/null || true
    fail "createdb: cannot create $DATABASE"
  fi

  echo "postgresql+psycopg://$SUPERUSER@/$DATABASE?host=$dir"
}

stop() {
  find_bin
  [[ -d $dir/data ]] || fail "stop: no cluster in $dir"

  # the cluster is stopped by the user that owns it
  if ((EUID == 0)); then
    server_uid="$(stat -c %u "$dir/data")"
    server_gid="$(stat -c %g "$dir/data")"
  fi
  cd "$dir"

  local status=0
  as_server "$bin/pg_ctl" status -D "$dir/data" >/dev/null || status=$?
  case $status in
    0) as_server "$bin/pg_ctl" stop -m fast -w -D "$dir/data" >/dev/null \
         || { log_tail; fail "pg_ctl stop: the server in $dir did not stop"; } ;;
    3) echo "postgres.sh: no server running in $dir" >&2 ;;
    *) fail "pg_ctl status: cannot read the state of $dir/data" ;;
  esac
}

(($# == 2)) || fail "usage: $0 start DIR | stop DIR"
dir="$(realpath -m "$2")"
case $1 in
  start) start ;;
  stop) stop ;;
  *) fail "usage: $0 start DIR | stop DIR" ;;
esac
