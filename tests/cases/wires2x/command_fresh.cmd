cd /work/ci/fresh && bash -e -o pipefail -c 'python3 -m fundq.offset'
