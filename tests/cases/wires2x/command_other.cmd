cd ROOT/elsewhere && bash -e -o pipefail -c 'python3 -m fundq.offset'
