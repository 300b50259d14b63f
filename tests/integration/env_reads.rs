//! No environment variable narrows what the tests or benches cover: every `.rs` file of the
//! tests and benches (and of src/, examples/ and crates/, whose code they run) may read only
//! the variables on [`ALLOWED`], what a tool needs to run. A read of any other variable, of
//! a name that is not a literal, of every variable at once (`vars`), or `std::env::var`
//! taken by name (imported, or passed as a function) fails, naming file and line. Comments
//! and string literals are not code: a doc that mentions `std::env::var("X")` is not a read.
use std::path::{Path, PathBuf};

/// The variables code may read, each with what needs it.
const ALLOWED: [(&str, &str); 5] = [
    ("PATH", "finding the tools (Magic, KLayout, netgen, ngspice) and the tests that empty it"),
    ("PDK_ROOT", "the process kit's folder"),
    ("HOME", "tools that keep their settings there"),
    ("GATELABS_PYTHON", "the Python that runs KLayout's scripts (src/signoff/runner.rs)"),
    ("CARGO_*", "set by cargo: the manifest folder, the test binary's scratch folder, the built binary"),
];

/// The folders scanned, from the repository root; tests/ and benches/ must each hold a `.rs` file.
const SCANNED: [&str; 5] = ["tests", "benches", "src", "examples", "crates"];

fn allowed(name: &str) -> bool {
    ALLOWED.iter().any(|(a, _)| match a.strip_suffix('*') {
        Some(prefix) => name.starts_with(prefix),
        None => name == *a,
    })
}

/// `text` with every comment and every string, byte string, raw string and char literal
/// replaced by spaces (newlines kept, so lines still count), and each string literal's
/// start offset and value (escapes left as written).
fn code_only(text: &str) -> (String, Vec<(usize, String)>) {
    let b = text.as_bytes();
    let mut code = b.to_vec();
    let mut literals = Vec::new();
    let blank = |code: &mut Vec<u8>, from: usize, to: usize| {
        for c in &mut code[from..to] {
            if *c != b'\n' {
                *c = b' ';
            }
        }
    };
    let ident = |c: u8| c.is_ascii_alphanumeric() || c == b'_';
    let mut i = 0;
    while i < b.len() {
        let rest = &b[i..];
        if rest.starts_with(b"//") {
            let end = text[i..].find('\n').map_or(b.len(), |k| i + k);
            blank(&mut code, i, end);
            i = end;
        } else if rest.starts_with(b"/*") {
            // Block comments nest in Rust.
            let (mut depth, mut k) = (0usize, i);
            while k < b.len() {
                if b[k..].starts_with(b"/*") {
                    depth += 1;
                    k += 2;
                } else if b[k..].starts_with(b"*/") {
                    depth -= 1;
                    k += 2;
                    if depth == 0 {
                        break;
                    }
                } else {
                    k += 1;
                }
            }
            blank(&mut code, i, k);
            i = k;
        } else if (rest.starts_with(b"r#") || rest.starts_with(b"r\"") || rest.starts_with(b"br#") || rest.starts_with(b"br\""))
            && (i == 0 || !ident(b[i - 1]))
        {
            let start = i + if b[i] == b'b' { 2 } else { 1 };
            let hashes = b[start..].iter().take_while(|&&c| c == b'#').count();
            if b.get(start + hashes) != Some(&b'"') {
                i += 1;
                continue;
            }
            let open = start + hashes + 1;
            let close = format!("\"{}", "#".repeat(hashes));
            let end = text[open..].find(&close).map_or(b.len(), |k| open + k);
            literals.push((i, text[open..end].to_string()));
            let after = (end + close.len()).min(b.len());
            blank(&mut code, i, after);
            i = after;
        } else if b[i] == b'"' || (rest.starts_with(b"b\"") && (i == 0 || !ident(b[i - 1]))) {
            let open = i + if b[i] == b'b' { 2 } else { 1 };
            let mut k = open;
            while k < b.len() && b[k] != b'"' {
                k += if b[k] == b'\\' { 2 } else { 1 };
            }
            let end = k.min(b.len());
            literals.push((i, text[open..end].to_string()));
            blank(&mut code, i, (end + 1).min(b.len()));
            i = end + 1;
        } else if b[i] == b'\'' {
            // A char literal ('x', '\n', '\u{..}', '"'); otherwise a lifetime or label.
            let end = if b.get(i + 1) == Some(&b'\\') {
                // Past the escaped character, so that '\'' ends at its last quote.
                b.get(i + 3..).and_then(|r| r.iter().position(|&c| c == b'\'')).map(|k| i + 3 + k + 1)
            } else {
                let width = text[i + 1..].chars().next().map_or(1, char::len_utf8);
                (b.get(i + 1 + width) == Some(&b'\'')).then_some(i + 2 + width)
            };
            match end {
                Some(end) => {
                    blank(&mut code, i, end);
                    i = end;
                }
                None => i += 1,
            }
        } else {
            i += 1;
        }
    }
    (String::from_utf8(code).expect("only ASCII bytes were replaced"), literals)
}

/// Each forbidden environment read in `text`: (line, what).
fn forbidden_reads(text: &str) -> Vec<(usize, String)> {
    let (code, literals) = code_only(text);
    let line_of = |at: usize| text[..at].matches('\n').count() + 1;
    let ident = |c: u8| c.is_ascii_alphanumeric() || c == b'_';
    let skip_space = |mut k: usize| {
        while k < code.len() && code.as_bytes()[k].is_ascii_whitespace() {
            k += 1;
        }
        k
    };
    // The string literal opening at or after `k` (past spaces), if that is what comes next
    // (in `text`: `code` has the literal blanked).
    let literal_at = |mut k: usize| -> Option<&String> {
        while text.as_bytes().get(k).is_some_and(u8::is_ascii_whitespace) {
            k += 1;
        }
        literals.iter().find(|(at, _)| *at == k).map(|(_, v)| v)
    };
    let mut found = Vec::new();
    let c = code.as_bytes();
    for (at, _) in code.match_indices("env") {
        let option = code[..at].ends_with("option_") && (at == 7 || !ident(c[at - 8]));
        if (!option && at > 0 && ident(c[at - 1])) || c.get(at + 3).is_some_and(|&x| ident(x)) {
            continue;
        }
        let start = if option { at - 7 } else { at };
        let mut k = skip_space(at + 3);
        if c.get(k) == Some(&b'!') {
            // env!( / option_env!(: a compile-time read.
            let open = skip_space(k + 1);
            if !matches!(c.get(open), Some(b'(' | b'[' | b'{')) {
                continue;
            }
            let what = match literal_at(open + 1) {
                Some(name) if allowed(name) => continue,
                Some(name) => format!("reads {name} (not on the allow-list)"),
                None => "reads a variable whose name is not a literal".to_string(),
            };
            found.push((line_of(start), what));
            continue;
        }
        if option || !code[k..].starts_with("::") {
            continue;
        }
        // env :: <item>
        k = skip_space(k + 2);
        if c.get(k) == Some(&b'{') {
            let close = code[k..].find('}').map_or(code.len(), |e| k + e);
            let items: Vec<&str> = code[k + 1..close].split(',').map(|s| s.split_whitespace().next().unwrap_or_default()).collect();
            if items.iter().any(|i| ["var", "var_os", "vars", "vars_os"].contains(i)) {
                found.push((line_of(at), "imports std::env's var, var_os, vars or vars_os: its reads cannot be checked".to_string()));
            }
            continue;
        }
        let item_end = code[k..].find(|x: char| !(x.is_ascii_alphanumeric() || x == '_')).map_or(code.len(), |e| k + e);
        let item = &code[k..item_end];
        let open = skip_space(item_end);
        let what = match item {
            "vars" | "vars_os" => format!("reads every variable (env::{item})"),
            "var" | "var_os" if c.get(open) == Some(&b'(') => match literal_at(open + 1) {
                Some(name) if allowed(name) => continue,
                Some(name) => format!("reads {name} (not on the allow-list)"),
                None => "reads a variable whose name is not a literal".to_string(),
            },
            "var" | "var_os" => format!("takes env::{item} by name: its reads cannot be checked"),
            _ => continue,
        };
        found.push((line_of(at), what));
    }
    found
}

/// Every `.rs` file under `dir`, sorted.
fn rust_files(dir: &Path, into: &mut Vec<PathBuf>) {
    let mut entries: Vec<PathBuf> = std::fs::read_dir(dir)
        .unwrap_or_else(|e| panic!("{}: {e}", dir.display()))
        .map(|e| e.unwrap().path())
        .collect();
    entries.sort();
    for path in entries {
        if path.is_dir() {
            rust_files(&path, into);
        } else if path.extension().is_some_and(|x| x == "rs") {
            into.push(path);
        }
    }
}

#[test]
fn no_test_or_bench_reads_a_variable_off_the_allow_list() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let mut problems = Vec::new();
    for folder in SCANNED {
        let mut files = Vec::new();
        rust_files(&root.join(folder), &mut files);
        if ["tests", "benches"].contains(&folder) {
            assert!(!files.is_empty(), "no .rs file under {folder}/");
        }
        for file in files {
            let text = std::fs::read_to_string(&file).unwrap_or_else(|e| panic!("{}: {e}", file.display()));
            for (line, what) in forbidden_reads(&text) {
                problems.push(format!("{}:{line}: {what}", file.strip_prefix(&root).unwrap().display()));
            }
        }
    }
    assert!(
        problems.is_empty(),
        "environment reads off the allow-list ({}):\n{}",
        ALLOWED.map(|(name, _)| name).join(", "),
        problems.join("\n")
    );
}

#[test]
fn a_read_of_a_variable_off_the_list_is_caught_with_its_line() {
    let file = "fn main() {\n    let only = std::env::var(\"X_ONLY\").ok();\n}\n";
    assert_eq!(forbidden_reads(file), vec![(2, "reads X_ONLY (not on the allow-list)".to_string())]);
    let file = "use std::env;\nfn f() -> bool {\n    env::var_os( \"GRADE_CASES_LABS\" ).is_some()\n}\n";
    assert_eq!(forbidden_reads(file), vec![(3, "reads GRADE_CASES_LABS (not on the allow-list)".to_string())]);
    let file = "const A: Option<&str> = option_env!(\"X_ONLY\");\nconst B: &str = env!(\"X_TOO\");\n";
    let lines: Vec<usize> = forbidden_reads(file).into_iter().map(|(line, _)| line).collect();
    assert_eq!(lines, vec![1, 2]);
    // A name that is not a literal, every variable, and env::var taken by name.
    let file = "fn f(n: &str) {\n    std::env::var(n).ok();\n    for _ in std::env::vars() {}\n    [\"A\"].map(std::env::var);\n}\nuse std::env::{args, var};\n";
    let lines: Vec<usize> = forbidden_reads(file).into_iter().map(|(line, _)| line).collect();
    assert_eq!(lines, vec![2, 3, 4, 6], "{:?}", forbidden_reads(file));
    // The same reads split over lines are still caught.
    assert_eq!(forbidden_reads("fn f() {\n    std::env::var(\n        \"X_ONLY\",\n    );\n}\n").len(), 1);
}

#[test]
fn allowed_reads_comments_and_strings_are_not_reads() {
    let file = concat!(
        "// std::env::var(\"X_ONLY\") in a comment\n",
        "/* /* nested */ env!(\"X_ONLY\") */\n",
        "const DOC: &str = \"std::env::var(\\\"X_ONLY\\\")\";\n",
        "const RAW: &str = r#\"env!(\"X_ONLY\")\"#;\n",
        "const Q: char = '\"';\n",
        "fn f<'a>(s: &'a str) -> &'a str { s }\n",
        "fn g() {\n",
        "    let _ = std::env::var_os(\"PATH\");\n",
        "    let _ = std::env::var(\"PDK_ROOT\");\n",
        "    let _ = env!(\"CARGO_MANIFEST_DIR\");\n",
        "    let _ = std::env::args();\n",
        "    let _ = my_env::var(\"X_ONLY\");\n",
        "    std::process::Command::new(\"x\").env(\"X_ONLY\", \"1\");\n",
        "}\n",
    );
    assert_eq!(forbidden_reads(file), vec![]);
    for name in ["PATH", "PDK_ROOT", "HOME", "GATELABS_PYTHON", "CARGO_TARGET_TMPDIR"] {
        assert!(allowed(name), "{name}");
    }
    for name in ["CI", "GATELABS_VIEWS_CELLS", "ROUTE_ORDERS_LABS", "PATHS", "X_ONLY"] {
        assert!(!allowed(name), "{name}");
    }
}
