// ============================================================================
// build.rs  Code version of the madlatch binary, from git
// ============================================================================

use std::process::Command;

fn main() {
    // the version changes with the commit, the index and any source file
    println!("cargo:rerun-if-changed=.git/HEAD");
    println!("cargo:rerun-if-changed=.git/index");
    println!("cargo:rerun-if-changed=src");
    let described = Command::new("git")
        .args(["describe", "--always", "--dirty", "--abbrev=12"])
        .output()
        .ok()
        .filter(|o| o.status.success())
        .map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string())
        .filter(|v| !v.is_empty());
    let version = match described {
        Some(v) => format!("{} at {v}", env!("CARGO_PKG_VERSION")),
        None => format!("{} built outside a git work tree", env!("CARGO_PKG_VERSION")),
    };
    println!("cargo:rustc-env=MADLATCH_CODE_VERSION={version}");
}
