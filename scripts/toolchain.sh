# Sourced by install.sh and test.sh (from the repository's root). Every build here uses
# Debian's rustc-web / cargo-web 1.96, installed when missing and put ahead of PATH through
# build/toolchain/bin, so nothing under $HOME is needed: a rustup proxy on PATH keeps its
# toolchains in the home and fails with an empty one. (Debian's plain rustc is 1.85, older
# than the dev-dependencies allow.) Crates come from crates.io into $CARGO_HOME.
RUST_VERSION=1.96
if ! /usr/bin/cargo --version 2>/dev/null | grep -q "^cargo $RUST_VERSION\." ||
   ! /usr/bin/rustc --version 2>/dev/null | grep -q "^rustc $RUST_VERSION\."; then
  apt-get update -qq
  apt-get install -y -qq rustc-web cargo-web
fi
mkdir -p build/toolchain/bin
for tool in cargo rustc rustdoc; do
  ln -sfn "/usr/bin/$tool" "build/toolchain/bin/$tool"
done
export PATH="$PWD/build/toolchain/bin:$PATH"
