cd ROOT/fresh && bash -e -o pipefail -c 'python3 -m fundq.offset'
