#!/usr/bin/env bash
# Debian package set-up
set -euo pipefail

# List the named packages that are not installed
missing=()
for package in "$@"; do
  if ! dpkg-query -W -f='${Status}\n' "$package" 2>/dev/null | grep -q "^install ok installed$"; then
    missing+=("$package")
  fi
done
if [ ${#missing[@]} -eq 0 ]; then
  echo "setup: $* installed"
  exit 0
fi

# Install them, refreshing the package lists first
echo "setup: installing ${missing[*]}"
if [ "$(id -u)" -ne 0 ]; then
  echo "setup: run as root, or install them with 'sudo apt-get install ${missing[*]}'"
  exit 1
fi
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq "${missing[@]}" >/dev/null
echo "setup: installed ${missing[*]}"
