//! Variables that narrow what the tests cover (GATELABS_VIEWS_CELLS names cells for the views
//! tests, GRADE_CASES_LABS labs for the grader cases): a quick rerun after changing one cell
//! or lab. Under CI (`CI=true`) every cell and lab must be covered, so a test that sees one
//! of them fails and says why instead of covering less.

/// Whether the `CI` variable's value marks a CI run (`true` or `1`, as CI services set it).
fn is_ci(ci: Option<&str>) -> bool {
    ci.is_some_and(|v| v.eq_ignore_ascii_case("true") || v == "1")
}

/// The names a narrowing variable `var` holds (comma-separated), given its value and the
/// value of `CI`: None when unset; an error under CI or when it names nothing.
pub fn narrowed(var: &str, value: Option<&str>, ci: Option<&str>) -> Result<Option<Vec<String>>, String> {
    let Some(value) = value else {
        return Ok(None);
    };
    if is_ci(ci) {
        return Err(format!(
            "{var}={value} narrows what the tests cover, which CI (CI={}) must not: unset it",
            ci.unwrap_or_default()
        ));
    }
    let names: Vec<String> = value.split(',').map(str::trim).filter(|n| !n.is_empty()).map(String::from).collect();
    if names.is_empty() {
        return Err(format!("{var} is set but names nothing: unset it to cover everything"));
    }
    Ok(Some(names))
}

/// [`narrowed`] on this process's environment; panics (failing the test) on an error.
pub fn narrowed_from_env(var: &str) -> Option<Vec<String>> {
    let value = std::env::var(var).ok();
    let ci = std::env::var("CI").ok();
    narrowed(var, value.as_deref(), ci.as_deref()).unwrap_or_else(|e| panic!("{e}"))
}

#[test]
fn a_narrowing_variable_is_refused_under_ci_and_used_outside() {
    let var = "GATELABS_VIEWS_CELLS";
    for ci in ["true", "TRUE", "1"] {
        let e = narrowed(var, Some("tg_1"), Some(ci)).unwrap_err();
        assert!(e.contains("GATELABS_VIEWS_CELLS=tg_1") && e.contains(&format!("CI={ci}")), "{e}");
    }
    assert_eq!(narrowed(var, None, Some("true")), Ok(None));
    assert_eq!(narrowed(var, None, None), Ok(None));
    for ci in [None, Some("false"), Some("0"), Some("")] {
        assert_eq!(narrowed(var, Some("tg_1, ha_1"), ci), Ok(Some(vec!["tg_1".to_string(), "ha_1".to_string()])), "CI={ci:?}");
    }
    assert!(narrowed("GRADE_CASES_LABS", Some(" , "), None).unwrap_err().contains("names nothing"));
}
