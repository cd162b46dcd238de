#!/usr/bin/env bash
# Install the packages that the build, the scripts and the tests use
set -euo pipefail
cd "$(dirname "$0")/.."

packages=(ccache cmake g++ make pkg-config libeigen3-dev libboost-dev libgtest-dev libssl-dev libcli11-dev
          libtomlplusplus-dev nlohmann-json3-dev python3 python3-venv)

# install missing Debian packages
missing=()
for package in "${packages[@]}"; do
  dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "install_deps: apt-get install ${missing[*]}"
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

# check the tools that come with the machine
for tool in ngspice signoff sta yosys; do
  command -v "$tool" > /dev/null || { echo "install_deps: $tool is not on PATH" >&2; exit 1; }
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
  echo "install_deps: PDK_ROOT must point at the process kits (sky130A not found)" >&2
  exit 1
fi

# Python packages in a venv of the project's own
if [ ! -x .venv/bin/python ]; then
  echo "install_deps: python venv in .venv"
  /usr/bin/python3 -m venv .venv
fi
.venv/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
echo "install_deps: done"
