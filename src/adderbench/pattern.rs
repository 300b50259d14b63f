//! The input pattern: one vector per slot, ordered so that consecutive slots walk every
//! ordered pair of distinct input vectors exactly once (an Euler circuit of the complete
//! directed graph on the 2^n vectors): 56 transitions for three inputs, 12 for two.

/// Vector codes, slot by slot, starting and ending at vector 0: `2^n (2^n - 1) + 1` slots.
/// Bit `n-1-i` of a code is input `i` (first input most significant, as in the truth tables).
pub fn every_ordered_pair(inputs: usize) -> Vec<usize> {
    let n = 1usize << inputs;
    if n == 1 {
        return vec![0];
    }
    // Hierholzer: unused successors of each vertex, taken from the back.
    let mut next: Vec<Vec<usize>> = (0..n)
        .map(|v| (0..n).rev().filter(|&w| w != v).collect())
        .collect();
    let mut stack = vec![0usize];
    let mut circuit = Vec::with_capacity(n * (n - 1) + 1);
    while let Some(&v) = stack.last() {
        match next[v].pop() {
            Some(w) => stack.push(w),
            None => circuit.push(stack.pop().unwrap_or(v)),
        }
    }
    circuit.reverse();
    circuit
}

#[cfg(test)]
mod tests {
    use super::every_ordered_pair;
    use std::collections::BTreeSet;

    #[test]
    fn walks_every_ordered_pair_once() {
        for inputs in 1..=4 {
            let seq = every_ordered_pair(inputs);
            let n = 1usize << inputs;
            let pairs: Vec<(usize, usize)> = seq.windows(2).map(|w| (w[0], w[1])).collect();
            assert_eq!(pairs.len(), n * (n - 1), "{inputs} inputs");
            let distinct: BTreeSet<_> = pairs.iter().collect();
            assert_eq!(distinct.len(), pairs.len(), "a pair repeats for {inputs} inputs");
            assert!(pairs.iter().all(|(a, b)| a != b && *a < n && *b < n));
        }
        assert_eq!(every_ordered_pair(3).len(), 57);
        assert_eq!(every_ordered_pair(2).len(), 13);
    }
}
