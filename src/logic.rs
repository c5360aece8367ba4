// Boolean functions of Liberty pins, and the arcs that they imply

use anyhow::{Result, bail};
use std::collections::BTreeMap;

#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Const(bool),
    Var(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

impl Expr {
    pub fn parse(text: &str) -> Result<Expr> {
        let tokens = tokenize(text)?;
        let mut parser = Parser { tokens, position: 0 };
        let expr = parser.or()?;
        if parser.position != parser.tokens.len() {
            bail!("unexpected '{}' in function \"{}\"", parser.tokens[parser.position], text);
        }
        Ok(expr)
    }

    pub fn eval(&self, state: &BTreeMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expr::Const(value) => *value,
            Expr::Var(name) => match state.get(name) {
                Some(value) => *value,
                None => bail!("pin {name} has no value in this state"),
            },
            Expr::Not(inner) => !inner.eval(state)?,
            Expr::And(a, b) => a.eval(state)? && b.eval(state)?,
            Expr::Or(a, b) => a.eval(state)? || b.eval(state)?,
            Expr::Xor(a, b) => a.eval(state)? ^ b.eval(state)?,
        })
    }

    pub fn variables(&self, into: &mut Vec<String>) {
        match self {
            Expr::Const(_) => {}
            Expr::Var(name) => {
                if !into.contains(name) {
                    into.push(name.clone());
                }
            }
            Expr::Not(inner) => inner.variables(into),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.variables(into);
                b.variables(into);
            }
        }
    }
}

fn tokenize(text: &str) -> Result<Vec<String>> {
    let mut tokens = Vec::new();
    let chars: Vec<char> = text.chars().collect();
    let mut index = 0;
    while index < chars.len() {
        let c = chars[index];
        if c.is_whitespace() {
            // Liberty also takes a space as AND; mark it where two operands meet
            index += 1;
            continue;
        }
        if "()!&|^*+'".contains(c) {
            tokens.push(c.to_string());
            index += 1;
        } else if c.is_alphanumeric() || c == '_' || c == '[' || c == ']' {
            let start = index;
            while index < chars.len() && (chars[index].is_alphanumeric() || "_[]".contains(chars[index])) {
                index += 1;
            }
            tokens.push(chars[start..index].iter().collect());
        } else {
            bail!("character '{c}' is not allowed in function \"{text}\"");
        }
    }
    Ok(tokens)
}

struct Parser {
    tokens: Vec<String>,
    position: usize,
}

impl Parser {
    fn peek(&self) -> Option<&str> {
        self.tokens.get(self.position).map(|s| s.as_str())
    }

    fn or(&mut self) -> Result<Expr> {
        let mut left = self.xor()?;
        while matches!(self.peek(), Some("|") | Some("+")) {
            self.position += 1;
            let right = self.xor()?;
            left = Expr::Or(Box::new(left), Box::new(right));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr> {
        let mut left = self.and()?;
        while self.peek() == Some("^") {
            self.position += 1;
            let right = self.and()?;
            left = Expr::Xor(Box::new(left), Box::new(right));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr> {
        let mut left = self.unary()?;
        loop {
            match self.peek() {
                Some("&") | Some("*") => {
                    self.position += 1;
                    let right = self.unary()?;
                    left = Expr::And(Box::new(left), Box::new(right));
                }
                // juxtaposition is AND in Liberty
                Some(token) if token == "(" || token == "!" || is_name(token) => {
                    let right = self.unary()?;
                    left = Expr::And(Box::new(left), Box::new(right));
                }
                _ => return Ok(left),
            }
        }
    }

    fn unary(&mut self) -> Result<Expr> {
        let mut expr = match self.peek() {
            Some("!") => {
                self.position += 1;
                Expr::Not(Box::new(self.unary()?))
            }
            Some("(") => {
                self.position += 1;
                let inner = self.or()?;
                if self.peek() != Some(")") {
                    bail!("missing ')' in function");
                }
                self.position += 1;
                inner
            }
            Some("0") => {
                self.position += 1;
                Expr::Const(false)
            }
            Some("1") => {
                self.position += 1;
                Expr::Const(true)
            }
            Some(token) if is_name(token) => {
                let name = token.to_string();
                self.position += 1;
                Expr::Var(name)
            }
            Some(token) => bail!("unexpected '{token}' in function"),
            None => bail!("function ends early"),
        };
        while self.peek() == Some("'") {
            self.position += 1;
            expr = Expr::Not(Box::new(expr));
        }
        Ok(expr)
    }
}

fn is_name(token: &str) -> bool {
    token.chars().next().is_some_and(|c| c.is_alphabetic() || c == '_')
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
            Sense::NonUnate => "non_unate",
        }
    }
}

/// What an input does to an output: switch it, or turn a three-state driver on or off.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Combinational,
    /// the output leaves the off state towards 1 (`output_rises`) or 0
    Enable { output_rises: bool },
    /// the output leaves 0 (Liberty's rise, `output_rises`) or 1 for the off state
    Disable { output_rises: bool },
}

/// One sensitising state of an input towards an output.
#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub related_pin: String,
    pub pin: String,
    /// held levels of the other inputs, in the cell's input order
    pub side: Vec<(String, bool)>,
    /// true where the output follows the input; for an enable or disable arc, true where a
    /// rising input does it
    pub positive: bool,
    pub when: Option<String>,
    pub user: bool,
    pub kind: Kind,
}

impl Arc {
    pub fn sense(&self) -> Sense {
        if self.positive { Sense::PositiveUnate } else { Sense::NegativeUnate }
    }

    /// The output edge that an input edge gives, in Liberty's terms; None where that input edge
    /// does not exercise the arc (an enable or disable arc has one input edge).
    pub fn output_rises(&self, input_rises: bool) -> Option<bool> {
        match self.kind {
            Kind::Combinational => Some(input_rises == self.positive),
            Kind::Enable { output_rises } | Kind::Disable { output_rises } => (input_rises == self.positive).then_some(output_rises),
        }
    }
}

pub fn when_text(side: &[(String, bool)]) -> Option<String> {
    if side.is_empty() {
        return None;
    }
    let terms: Vec<String> = side
        .iter()
        .map(|(pin, level)| if *level { pin.clone() } else { format!("!{pin}") })
        .collect();
    Some(terms.join("&"))
}

/// Every state of the other inputs in which `related` changes `pin`. For a three-state output,
/// `off` is the kit's `three_state` expression (true where the driver is off): states in which
/// the driver is off give no arc, and an input that turns the driver on or off gives an enable
/// and a disable arc for each level that the output takes.
pub fn discover(inputs: &[String], pin: &str, function: &Expr, off: Option<&Expr>, related: &str) -> Result<Vec<Arc>> {
    let others: Vec<&String> = inputs.iter().filter(|name| name.as_str() != related).collect();
    // only pins that the function or the enable reads enter the when condition
    let mut used = Vec::new();
    function.variables(&mut used);
    if let Some(off) = off {
        off.variables(&mut used);
    }
    let mut arcs: Vec<Arc> = Vec::new();
    for code in 0..(1u32 << others.len()) {
        let mut state = BTreeMap::new();
        let mut side = Vec::new();
        // first pin is the most significant bit, so states come out in truth-table order
        for (index, name) in others.iter().enumerate() {
            let level = code & (1 << (others.len() - 1 - index)) != 0;
            state.insert((*name).clone(), level);
            side.push(((*name).clone(), level));
        }
        let side: Vec<(String, bool)> = side.into_iter().filter(|(name, _)| used.contains(name)).collect();
        let mut levels = [false; 2];
        let mut driven = [true; 2];
        for (index, level) in [false, true].into_iter().enumerate() {
            state.insert(related.to_string(), level);
            levels[index] = function.eval(&state)?;
            if let Some(off) = off {
                driven[index] = !off.eval(&state)?;
            }
        }
        let found = match driven {
            [true, true] if levels[0] != levels[1] => {
                vec![(Kind::Combinational, levels[1])]
            }
            // the driver turns on as the input rises (positive) or falls
            [false, true] => vec![(Kind::Enable { output_rises: levels[1] }, true), (Kind::Disable { output_rises: !levels[1] }, false)],
            [true, false] => vec![(Kind::Enable { output_rises: levels[0] }, false), (Kind::Disable { output_rises: !levels[0] }, true)],
            _ => Vec::new(),
        };
        for (kind, positive) in found {
            // states that differ only in pins the function and enable do not read are one arc
            if arcs.iter().any(|arc| arc.side == side && arc.kind == kind) {
                continue;
            }
            arcs.push(Arc { related_pin: related.to_string(), pin: pin.to_string(), when: when_text(&side), side: side.clone(), positive, user: false, kind });
        }
    }
    Ok(arcs)
}

/// True where two functions agree in every state of the pins that either reads.
pub fn equivalent(first: &Expr, second: &Expr) -> Result<bool> {
    let mut pins = Vec::new();
    first.variables(&mut pins);
    second.variables(&mut pins);
    if pins.len() > 16 {
        bail!("{} pins are too many to compare functions by truth table", pins.len());
    }
    for code in 0..(1u32 << pins.len()) {
        let state: BTreeMap<String, bool> = pins.iter().enumerate().map(|(index, pin)| (pin.clone(), code & (1 << index) != 0)).collect();
        if first.eval(&state)? != second.eval(&state)? {
            return Ok(false);
        }
    }
    Ok(true)
}

/// The (related pin, pin) pairs of some arcs, in the order they first come.
pub fn pin_pairs(arcs: &[Arc]) -> Vec<(&str, &str)> {
    let mut pairs = Vec::new();
    for arc in arcs {
        let pair = (arc.related_pin.as_str(), arc.pin.as_str());
        if !pairs.contains(&pair) {
            pairs.push(pair);
        }
    }
    pairs
}

/// The sense of an input over all its states: unate where every state agrees.
pub fn combined_sense(arcs: &[&Arc]) -> Sense {
    let positive = arcs.iter().any(|arc| arc.positive);
    let negative = arcs.iter().any(|arc| !arc.positive);
    match (positive, negative) {
        (true, false) => Sense::PositiveUnate,
        (false, true) => Sense::NegativeUnate,
        _ => Sense::NonUnate,
    }
}

/// A user arc from its vector: one symbol a pin in the cell's pin order.
pub fn arc_from_vector(pins: &[String], vector: &str, related: &str, pin: &str, when: Option<&str>) -> Result<Arc> {
    let symbols: Vec<char> = vector.chars().collect();
    if symbols.len() != pins.len() {
        bail!("vector \"{vector}\" has {} symbols for {} pins ({})", symbols.len(), pins.len(), pins.join(" "));
    }
    let mut side = Vec::new();
    let mut input_edge = None;
    let mut output_edge = None;
    for (name, symbol) in pins.iter().zip(&symbols) {
        match symbol {
            'R' | 'F' if name == related => input_edge = Some(*symbol == 'R'),
            'R' | 'F' if name == pin => output_edge = Some(*symbol == 'R'),
            'R' | 'F' => bail!("vector \"{vector}\" switches {name}, which is neither the related pin nor the output"),
            '0' | '1' if name == pin => bail!("vector \"{vector}\" holds the output {name}"),
            '0' | '1' => side.push((name.clone(), *symbol == '1')),
            'x' | 'X' => {}
            _ => bail!("vector \"{vector}\" has the symbol '{symbol}', which is not R, F, 0, 1 or x"),
        }
    }
    let (Some(input_edge), Some(output_edge)) = (input_edge, output_edge) else {
        bail!("vector \"{vector}\" must switch both {related} and {pin}");
    };
    Ok(Arc {
        related_pin: related.to_string(),
        pin: pin.to_string(),
        when: when.map(str::to_string).or_else(|| when_text(&side)),
        side,
        positive: input_edge == output_edge,
        user: true,
        kind: Kind::Combinational,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn a21oi_arcs() {
        let function = Expr::parse("(!A1&!B1) | (!A2&!B1)").unwrap();
        let inputs = names(&["A1", "A2", "B1"]);
        let mut all = Vec::new();
        for related in &inputs {
            all.extend(discover(&inputs, "Y", &function, None, related).unwrap());
        }
        assert_eq!(all.len(), 5);
        assert!(all.iter().all(|arc| arc.sense() == Sense::NegativeUnate));
        let when: Vec<_> = all.iter().map(|arc| (arc.related_pin.as_str(), arc.when.clone().unwrap())).collect();
        assert_eq!(when[0], ("A1", "A2&!B1".to_string()));
        assert_eq!(when[1], ("A2", "A1&!B1".to_string()));
        let b1: Vec<_> = when.iter().filter(|(pin, _)| *pin == "B1").map(|(_, w)| w.as_str()).collect();
        assert_eq!(b1, ["!A1&!A2", "!A1&A2", "A1&!A2"]);
    }

    #[test]
    fn disagreeing_states_are_non_unate() {
        // made-up cell: Y follows A when S is high and inverts it when S is low
        let function = Expr::parse("(A&S) | (!A&!S)").unwrap();
        let inputs = names(&["A", "S"]);
        let arcs = discover(&inputs, "Y", &function, None, "A").unwrap();
        assert_eq!(arcs.len(), 2);
        let refs: Vec<&Arc> = arcs.iter().collect();
        assert_eq!(combined_sense(&refs), Sense::NonUnate);
        assert_eq!(arcs[0].sense(), Sense::NegativeUnate);
        assert_eq!(arcs[1].sense(), Sense::PositiveUnate);
    }

    /// (when, sense) of every state of one input, in discovery order
    fn states(arcs: &[Arc]) -> Vec<(String, Sense)> {
        arcs.iter().map(|arc| (arc.when.clone().unwrap_or_default(), arc.sense())).collect()
    }

    fn state(when: &str, sense: Sense) -> (String, Sense) {
        (when.to_string(), sense)
    }

    #[test]
    fn mux2_arcs() {
        // function of X in the hd and hdll Liberty of mux2_1
        let function = Expr::parse("(A0&!S) | (A1&S)").unwrap();
        let inputs = names(&["A0", "A1", "S"]);
        let a0 = discover(&inputs, "X", &function, None, "A0").unwrap();
        let a1 = discover(&inputs, "X", &function, None, "A1").unwrap();
        let s = discover(&inputs, "X", &function, None, "S").unwrap();
        assert_eq!(states(&a0), [state("!A1&!S", Sense::PositiveUnate), state("A1&!S", Sense::PositiveUnate)]);
        assert_eq!(states(&a1), [state("!A0&S", Sense::PositiveUnate), state("A0&S", Sense::PositiveUnate)]);
        assert_eq!(states(&s), [state("!A0&A1", Sense::PositiveUnate), state("A0&!A1", Sense::NegativeUnate)]);
        assert_eq!(combined_sense(&a0.iter().collect::<Vec<_>>()), Sense::PositiveUnate);
        assert_eq!(combined_sense(&a1.iter().collect::<Vec<_>>()), Sense::PositiveUnate);
        assert_eq!(combined_sense(&s.iter().collect::<Vec<_>>()), Sense::NonUnate);
    }

    #[test]
    fn xor2_arcs() {
        // function of X in the hd and hdll Liberty of xor2_1
        let function = Expr::parse("(A&!B) | (!A&B)").unwrap();
        let inputs = names(&["A", "B"]);
        let a = discover(&inputs, "X", &function, None, "A").unwrap();
        let b = discover(&inputs, "X", &function, None, "B").unwrap();
        assert_eq!(states(&a), [state("!B", Sense::PositiveUnate), state("B", Sense::NegativeUnate)]);
        assert_eq!(states(&b), [state("!A", Sense::PositiveUnate), state("A", Sense::NegativeUnate)]);
        assert_eq!(combined_sense(&a.iter().collect::<Vec<_>>()), Sense::NonUnate);
        assert_eq!(combined_sense(&b.iter().collect::<Vec<_>>()), Sense::NonUnate);
    }

    #[test]
    fn unread_pin_gives_one_arc() {
        // without its enable, the function of Z in ebufn_2 does not read TE_B
        let function = Expr::parse("(A)").unwrap();
        let arcs = discover(&names(&["A", "TE_B"]), "Z", &function, None, "A").unwrap();
        assert_eq!(arcs.len(), 1);
        assert!(arcs[0].when.is_none());
        assert!(discover(&names(&["A", "TE_B"]), "Z", &function, None, "TE_B").unwrap().is_empty());
    }

    #[test]
    fn ebufn_arcs_from_function_and_three_state() {
        // function and three_state of Z in the hd and hdll Liberty of ebufn_2
        let function = Expr::parse("(A)").unwrap();
        let off = Expr::parse("(TE_B)").unwrap();
        let inputs = names(&["A", "TE_B"]);
        let a = discover(&inputs, "Z", &function, Some(&off), "A").unwrap();
        assert_eq!(a.len(), 1);
        assert_eq!((a[0].kind, a[0].sense(), a[0].when.as_deref()), (Kind::Combinational, Sense::PositiveUnate, Some("!TE_B")));
        assert_eq!(a[0].output_rises(true), Some(true));
        assert_eq!(a[0].output_rises(false), Some(false));

        // TE_B falling turns the driver on (negative_unate), rising turns it off (positive_unate)
        let te_b = discover(&inputs, "Z", &function, Some(&off), "TE_B").unwrap();
        let found: Vec<_> = te_b.iter().map(|arc| (arc.kind, arc.sense(), arc.when.clone().unwrap())).collect();
        assert_eq!(
            found,
            [
                (Kind::Enable { output_rises: false }, Sense::NegativeUnate, "!A".to_string()),
                (Kind::Disable { output_rises: true }, Sense::PositiveUnate, "!A".to_string()),
                (Kind::Enable { output_rises: true }, Sense::NegativeUnate, "A".to_string()),
                (Kind::Disable { output_rises: false }, Sense::PositiveUnate, "A".to_string()),
            ]
        );
        // each is exercised by one input edge only
        assert_eq!(te_b[0].output_rises(false), Some(false));
        assert_eq!(te_b[0].output_rises(true), None);
        assert_eq!(te_b[1].output_rises(true), Some(true));
        assert_eq!(te_b[1].output_rises(false), None);

        // an enable active high turns the senses round
        let on_high = Expr::parse("!EN").unwrap();
        let en = discover(&names(&["A", "EN"]), "Z", &function, Some(&on_high), "EN").unwrap();
        assert_eq!((en[0].kind, en[0].sense()), (Kind::Enable { output_rises: false }, Sense::PositiveUnate));
        assert_eq!((en[1].kind, en[1].sense()), (Kind::Disable { output_rises: true }, Sense::NegativeUnate));
    }

    #[test]
    fn equivalent_functions() {
        let parse = |text: &str| Expr::parse(text).unwrap();
        assert!(equivalent(&parse("(!A) | (!B)"), &parse("!(A&B)")).unwrap());
        assert!(equivalent(&parse("!(A&B)"), &parse("(!A) | (!B)")).unwrap());
        assert!(!equivalent(&parse("(!A) | (!B)"), &parse("!(A|B)")).unwrap());
        assert!(!equivalent(&parse("!(A|B)"), &parse("(!A) | (!B)")).unwrap());
        assert!(!equivalent(&parse("A"), &parse("A&C")).unwrap());
    }

    #[test]
    fn liberty_operators() {
        let mut state = BTreeMap::new();
        state.insert("A".to_string(), true);
        state.insert("B".to_string(), false);
        for (text, value) in [("A B", false), ("A+B", true), ("A'", false), ("A^B", true), ("!(A*B)", true), ("A&!B", true)] {
            assert_eq!(Expr::parse(text).unwrap().eval(&state).unwrap(), value, "{text}");
        }
        assert!(Expr::parse("A & (B").is_err());
        assert!(Expr::parse("A % B").is_err());
    }

    #[test]
    fn user_vector() {
        let pins = names(&["A1", "A2", "B1", "Y"]);
        let arc = arc_from_vector(&pins, "R10F", "A1", "Y", Some("A2&!B1")).unwrap();
        assert_eq!(arc.side, vec![("A2".to_string(), true), ("B1".to_string(), false)]);
        assert!(!arc.positive);
        assert!(arc_from_vector(&pins, "R10", "A1", "Y", None).is_err());
        assert!(arc_from_vector(&pins, "R1QF", "A1", "Y", None).is_err());
    }
}
