#!/usr/bin/env bash
# Installs the Debian packages that the build and the tests use.
set -euo pipefail

packages=(build-essential cmake git rsync pkg-config libeigen3-dev libboost-dev libboost-program-options-dev
          libtomlplusplus-dev nlohmann-json3-dev libgtest-dev libssl-dev gnuplot-nox ccache)
missing=()
for package in "${packages[@]}"; do
  dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" || missing+=("$package")
done

# apt-get update runs first either way, as the package lists may be stale
sudo_prefix=""
[ "$(id -u)" -eq 0 ] || sudo_prefix="sudo"
$sudo_prefix apt-get update -qq
if [ "${#missing[@]}" -gt 0 ]; then
  echo "installing: ${missing[*]}"
  DEBIAN_FRONTEND=noninteractive $sudo_prefix apt-get install -y -qq "${missing[@]}"
fi

# tools of the machine that the project runs but does not install
for tool in ngspice yosys signoff; do
  command -v "$tool" >/dev/null || { echo "install.sh: $tool is not on PATH" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] || { echo "install.sh: PDK_ROOT is not set" >&2; exit 1; }
