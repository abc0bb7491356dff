//! CP-SAT's text format, written one variable and one constraint at a time.

use crate::geom::Nm;
use std::collections::BTreeMap;
use std::fmt::Write as _;

const INT_MAX: i64 = i64::MAX;

#[derive(Clone, Copy, Debug)]
pub struct Var(usize);

impl Var {
    pub fn not(self) -> Lit {
        Lit(-(self.0 as i64) - 1)
    }
    pub fn lit(self) -> Lit {
        Lit(self.0 as i64)
    }
}

#[derive(Clone, Copy, Debug)]
pub struct Lit(i64);

pub struct CpText {
    names: Vec<String>,
    /// nm per unit of each variable: the drawing grid for coordinates, 1 otherwise
    scale: Vec<i64>,
    grid: i64,
    body: String,
    index: BTreeMap<String, usize>,
    pub constraint_count: usize,
}

impl CpText {
    pub fn new(grid: Nm) -> CpText {
        CpText { names: Vec::new(), scale: Vec::new(), grid, body: String::new(), index: BTreeMap::new(), constraint_count: 0 }
    }

    pub fn variable_count(&self) -> usize {
        self.names.len()
    }

    pub fn int(&mut self, name: &str, lo: i64, hi: i64) -> Var {
        assert!(!self.index.contains_key(name), "variable {name} declared twice");
        let id = self.names.len();
        self.names.push(name.to_string());
        self.scale.push(1);
        self.index.insert(name.to_string(), id);
        writeln!(self.body, "variables {{ name: \"{name}\" domain: [{lo}, {hi}] }}").unwrap();
        Var(id)
    }

    /// A coordinate in nm that can only take drawing-grid values; the variable counts grid steps.
    pub fn coord(&mut self, name: &str, lo: Nm, hi: Nm) -> Var {
        let var = self.int(name, (lo + self.grid - 1).div_euclid(self.grid), hi.div_euclid(self.grid));
        self.scale[var.0] = self.grid;
        var
    }

    fn scaled(&self, terms: &[(i64, Var)]) -> (Vec<String>, Vec<String>) {
        let vars = terms.iter().map(|term| term.1 .0.to_string()).collect();
        let coeffs = terms.iter().map(|term| (term.0 * self.scale[term.1 .0]).to_string()).collect();
        (vars, coeffs)
    }

    pub fn bool(&mut self, name: &str) -> Var {
        self.int(name, 0, 1)
    }

    fn enforcement(enforce: &[Lit]) -> String {
        if enforce.is_empty() {
            String::new()
        } else {
            let list: Vec<String> = enforce.iter().map(|literal| literal.0.to_string()).collect();
            format!("enforcement_literal: [{}] ", list.join(", "))
        }
    }

    /// lo <= sum(coeff * var) + constant <= hi, under the enforcement literals
    pub fn linear(&mut self, label: &str, terms: &[(i64, Var)], constant: i64, lo: i64, hi: i64, enforce: &[Lit]) {
        let (vars, coeffs) = self.scaled(terms);
        let lo = if lo == i64::MIN { -INT_MAX } else { lo - constant };
        let hi = if hi == INT_MAX { INT_MAX } else { hi - constant };
        writeln!(
            self.body,
            "constraints {{ name: \"{label}\" {}linear {{ vars: [{}] coeffs: [{}] domain: [{lo}, {hi}] }} }}",
            Self::enforcement(enforce),
            vars.join(", "),
            coeffs.join(", ")
        )
        .unwrap();
        self.constraint_count += 1;
    }

    /// sum(terms) + constant >= bound
    pub fn at_least(&mut self, label: &str, terms: &[(i64, Var)], constant: i64, bound: i64, enforce: &[Lit]) {
        self.linear(label, terms, constant, bound, INT_MAX, enforce);
    }

    pub fn equal(&mut self, label: &str, terms: &[(i64, Var)], constant: i64, value: i64, enforce: &[Lit]) {
        self.linear(label, terms, constant, value, value, enforce);
    }

    pub fn bool_or(&mut self, label: &str, literals: &[Lit], enforce: &[Lit]) {
        let list: Vec<String> = literals.iter().map(|literal| literal.0.to_string()).collect();
        writeln!(
            self.body,
            "constraints {{ name: \"{label}\" {}bool_or {{ literals: [{}] }} }}",
            Self::enforcement(enforce),
            list.join(", ")
        )
        .unwrap();
        self.constraint_count += 1;
    }

    pub fn finish(mut self, objective: &[(i64, Var)]) -> String {
        let (vars, coeffs) = self.scaled(objective);
        writeln!(self.body, "objective {{ vars: [{}] coeffs: [{}] }}", vars.join(", "), coeffs.join(", ")).unwrap();
        self.body
    }
}
